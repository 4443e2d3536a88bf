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
 PD ---> power_control --------- +--> ENB --> bias
                  |  ENL --> ldo --> VDD18 (200 pF MIM)
                  +  EN_HV --> gate drivers and comparator pairs
```

Side 2 mirrors side 1 on AC2.

## 1 Results at typical

The figures below were taken on the schematic (no layout is extracted yet) in
the sign-off run `signoff run signoff/maaduct.toml` at the typical corner
(tt, 3.3 V, 27 C). The wake figures were computed by the wake measurement
from the waveforms of that run, because its load-step window ended exactly at
the end of the run and the measurement refused it. The window now ends one
cycle earlier. The limits are those of the maaduct specification.

| Figure                                  | Limit         | tt                | Testbench   |
|-----------------------------------------|---------------|-------------------|-------------|
| Tuned cycles with one pulse per switch  | 64 of 64      | 64                | efficiency  |
| Efficiency after tuning                 | 70% min       | 87.3%             | efficiency  |
| Reverse charge per cycle                | 3% max        | 0%                | efficiency  |
| Rise threshold after trim               | reported      | +61 mV            | efficiency  |
| Fall threshold after trim               | reported      | -25 mV            | efficiency  |
| Active overhead from VDC                | 0.8 mA max    | 0.363 mA          | efficiency  |
| VDD18 error 300 cycles after PD falls   | 2% max        | 0.56%             | wake        |
| Reverse charge 300 cycles after PD      | 3% max        | 0%                | wake        |
| VDD18 peak-to-peak in the load step     | 150 mV max    | 104 mV            | wake        |
| LDO phase margin, 0.05 / 0.5 mA         | 45 deg min    | 57.2 / 57.6 deg   | ldo         |
| VDD18 error with mismatch (10 samples)  | 2% max        | 1.11%             | ldo         |
| Bias start-up                           | 5 us max      | 1.84 us           | bias        |
| Power-down current at 85 C              | 5 uA max      | 0.065 uA          | powerdown   |
| Safe-state cycles with one pulse        | 100 of 100    | 100               | safe_state  |

The efficiency window starts one cycle after acquisition ends (93 cycles
after PD falls at tt) and holds the first widening. The figures at ss_cold and
ff_hot, and every open item, are printed by the same run. Items not met or
not built yet are listed in signoff/pending.

## 2 Use

The main job, the efficiency testbench at the typical corner:

    make efficiency

The tests, as CI runs them (the measurement unit tests, then `signoff run` on
every configuration in signoff/):

    make test

Records outside CI are make targets: `make timing` (cost of the active cycles
at tt), `make corners` (the block testbenches at every corner) and
`make powerup-pd-high` (the first power-up with PD high at ss_cold and
ff_hot).

## 3 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy
and pytest, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command
of this workplace, which the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## 4 Layout of the repository

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| netlist/   | One SPICE subcircuit per leaf block, the top levels, the logic cosimulation |
| rtl/       | The tuning logic in SystemVerilog and its d_cosim wrapper     |
| benches/   | ngspice testbenches and the shared inductive link             |
| measure/   | Efficiency, reverse-charge, wake, power-up, device-stress and timing measurements |
| tests/     | Unit tests of the measurements, the logic testbench, planted faults |
| signoff/   | Sign-off configuration, the locked limits and the open items  |
| doc/       | Review record and design notes                                |
