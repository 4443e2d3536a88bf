# Test cases

The files here are written by hand for the measurement tests. Each one is a
small ngspice wrdata table that a measurement must refuse.

| File                 | Fault                          |
|----------------------|--------------------------------|
| garbled_row.txt      | a value that is not a number   |
| missing_column.txt   | no v(vdc) column               |
| time_backwards.txt   | time that does not increase    |
