# Maaduct

Maaduct is the input hard macro of an inductively powered stimulator implant on
SKY130. A full-wave active rectifier turns the 13.56 MHz carrier on a 2.1 uH
receive coil into VDC (3.0 to 3.6 V), a Miller-compensated LDO makes VDD18
(1.8 V) for the stimulator logic, and the PD pin powers the macro down and wakes
it. Each NMOS switch of the bridge is turned on by a common-gate rise comparator
and off by a faster fall comparator. A tuning logic trims both thresholds from
early and late observations of each edge, so comparator delay, driver delay and
offset are compensated together. The technique follows chapter 4 of
"Wireless Power Management Circuits for Biomedical Implantable Systems"
(J. Zhao, PhD thesis, National University of Singapore, 2015).

```
 coil+tank ==AC1==+=====================+==> power_stage (MP1/MN1) ==> VDC
                  |                     |             ^ G1
                  v                     v             |
          comparator_pair1 -->  drive_logic1 --> gate_driver1 (VDC domain)
           rise / fall  ^        |  EARLY1 / LATE1
                        |        v
          RC1/FC1 codes  tuning_logic (d_cosim) <-- CLK -- clock_squarer <-- AC1, AC2
                                 ^ RST_N
 PD ---> power_control --------- +--> ENB --> bias --> ldo --> VDD18 (200 pF MIM)
```

Side 2 mirrors side 1 on AC2.

## 1 Results at typical

RESULTS_TABLE

## 2 Use

The main job, the efficiency testbench at the typical corner:

    make efficiency

The tests, as CI runs them (the measurement unit tests, then `signoff run` on
every configuration in signoff/):

    make test

## 3 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy
and pytest, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command
of this workplace. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## 4 Layout of the repository

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| netlist/   | One SPICE subcircuit per leaf block, the top levels, the logic cosimulation |
| rtl/       | The tuning logic in SystemVerilog and its d_cosim wrapper     |
| benches/   | ngspice testbenches and the shared inductive link             |
| measure/   | Efficiency, reverse-charge, wake and timing measurements      |
| tests/     | Unit tests of the measurements, the logic reset test, planted faults |
| signoff/   | Sign-off configuration, the locked limits and the open items  |
| doc/       | Review record and design notes                                |
