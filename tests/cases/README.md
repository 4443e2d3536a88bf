# Test cases

The files here are written by hand for the measurement tests. The tables are
small ngspice wrdata tables that a measurement must refuse, the logs are
cut-down ngspice logs, and the netlist is a small hierarchy for the device
stress measurement.

| File                 | Fault                          |
|----------------------|--------------------------------|
| garbled_row.txt      | a value that is not a number   |
| missing_column.txt   | no v(vdc) column               |
| time_backwards.txt   | time that does not increase    |
| nan_value.txt        | a value that is not finite     |
| stress_cell.spice    | nested cells with 1.8 V and thick-oxide devices for the stress measurement |
| timing_log.txt       | a log with two reports, 50 s and 4000 points apart |
| timing_log_one_report.txt | a log with one report only |
| timing_log_cut.txt   | a log without its totals       |
