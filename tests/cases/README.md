# Test cases

The files here are written by hand for the measurement tests. The tables are
small ngspice wrdata tables that a measurement must refuse, and the logs are
cut-down ngspice logs.

| File                 | Fault                          |
|----------------------|--------------------------------|
| garbled_row.txt      | a value that is not a number   |
| missing_column.txt   | no v(vdc) column               |
| time_backwards.txt   | time that does not increase    |
| timing_log.txt       | a log with known totals (50 s, 4000 points) |
| timing_log_cut.txt   | a log without its totals       |
