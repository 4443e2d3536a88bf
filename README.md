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

The macro has the pins below, after the port table of the maaduct
architecture (section 2, Ports).

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AC1, AC2 | inout | 0..VDC | Coil terminals, 66 pF MIM tank across them outside the macro |
| VDC | out | supply | Rectified rail, 3.0 to 3.6 V, 4.7 nF and load off-chip |
| VDD18 | out | 1.8 V | Regulated rail, 200 pF MIM inside, 0.05 to 0.5 mA external |
| VSS | ground | | Substrate and return |
| PD | in | VDC | Power-down, active high, CMOS levels referred to VDC, to be driven from the VDC domain |
| TRIM_REF[2:0] | in | VDC | Static VDD18 reference trim, tied to 100 in use |

PD feeds a Schmitt trigger on VDC (power_control.spice), so a 1.8 V logic
high does not power the macro down. TRIM_REF[2:0] drives inverters on VDC
(bias.spice), and each code shorts segments of the reference string. The
string is sized for a step of about 1.5% of VDD18 per code, so every other
code moves VDD18 off nominal; all testbenches tie the pins to 100, and no
testbench characterises the other codes.

## 1 Results

The figures below come from the sign-off run that `.ci/run` made on a clean
clone of commit 3c7e066 on 22 December 2026, with the shared lock beside it.
The whole-macro and block testbenches ran on the schematic, and the last row
on the extracted comparator pair. Each cell is the worst value at that
corner over its loads and samples. The limits are those of the maaduct
specification, and rows marked own are the project's own.

| Figure | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| Tuned cycles with one pulse per switch | 64 of 64 min | 64 | 64 | 64 | efficiency |
| Efficiency after tuning | 70% min (80% stretch) | 82.2% | 83.3% | 80.2% | efficiency |
| Reverse charge per cycle | 3% max | 0.0% | 0.0% | 0.0004% | efficiency |
| Rise comparator threshold after trim, schematic | reported | -405.3 mV | -321.7 mV | -365.1 mV | efficiency |
| Fall comparator threshold after trim, schematic | reported | -18.6 mV | -20.4 mV | -19.8 mV | efficiency |
| Active overhead from VDC (row at tt) | 0.8 mA max | 0.688 mA | 0.595 mA | 0.888 mA | efficiency |
| VDC error across the efficiency window | 1% max (own, open) | 2.2% | 2.6% | 1.9% | efficiency |
| VDD18 error 300 cycles after PD falls | 2% max | 0.17% | 0.22% | 0.03% | wake |
| Reverse charge 300 cycles after PD falls | 3% max | 0.0% | 0.0% | 0.0% | wake |
| VDD18 peak-to-peak, 0.05 to 0.5 mA step | 150 mV max | 76.0 mV | 74.3 mV | 79.9 mV | wake |
| Lowest VDD18 through wake-up | -0.1 V min (own) | -0.020 V | -0.026 V | -0.010 V | wake |
| LDO phase margin, 0.05 and 0.5 mA | 45 deg min | 69.6 deg | 66.3 deg | 73.2 deg | ldo |
| LDO phase margin, 1 and 2 mA | 45 deg min (own) | 60.9 deg | 56.8 deg | 68.9 deg | ldo |
| VDD18 error, 10 samples at tt | 2% max | 0.83% | not run | not run | ldo |
| Bias start-up | 5 us max | 0.92 us | 1.24 us | 0.69 us | bias |
| Power-down current at 85 C | 5 uA max | 0.066 uA | 0.027 uA | 0.166 uA | powerdown |
| Cycles with one pulse, codes held safe | 100 of 100 min (own) | 100 | 100 | 100 | safe_state |
| Cycles with one pulse after power-up from zero, PD low | 30 of 30 min (own) | 30 | 30 | 30 | powerup |
| VDD18 at the first release | 1.71 V min (own) | 1.812 V | 1.799 V | 1.823 V | powerup |
| Lowest VDD18 during power-up | -0.1 V min (own) | -0.013 V | -0.021 V | -0.005 V | powerup |
| Worst 1.8 V device voltage, node at -0.75 V | 1.95 V max (own) | 1.838 V | 1.843 V | 1.828 V | comparator |
| Fall decision at fall code 24 after the junction, drawn pair | 0 mV min (own) | +47.4 mV | +54.1 mV | +50.3 mV | fall_reach |

The comparator thresholds after trim are the switch-node voltage at the
deciding edge of the rise output before each turn-on, and of the fall
output before each turn-off, averaged over both sides and the cycles of the
efficiency window; the maaduct specification reports them and sets no
limit. The last row comes from signoff/comparator_pair.toml in the same
run. With the changes of design notes section 1.25 the switches turn off at
the current zero, and the stretch efficiency of 80% is met at every corner
on the schematic. The efficiency window starts
one cycle after acquisition ends and holds the first widening.

The drawn comparator pair (doc/figures/comparator_pair_layout.png, made by
`make layout-figure`) is DRC and LVS clean and is judged on its own in
signoff/comparator_pair.toml, where the planted layout slip is caught. Its
fall delay of 5.4 to 5.5 ns (extracted) misses its 2.6 ns share of the
turn-off path after three recorded attempts.

The efficiency row asks for extracted comparators, and with the drawn pair
in both sides the whole macro fails at tt, ss_cold and ff_hot. At tt every
turn-on reads late, so the rise code reaches 8, where the drawn rise
comparator releases so late that the switch turns on with its node at VDC,
and VDC collapses. At ss_cold the clamp gate starts at VSS after enable, the
first turn-offs come late, and VDC collapses, with restarts. At ff_hot the
drawn rise comparator stays active past the turn-off sample, so late
turn-offs read early, the fall code climbs past the current zero, and the
reverse charge exceeds 3%. The efficiency, reverse-charge, wake-up and
load-step rows are therefore not met on the extracted pair, and the table
above gives the schematic pair's figures (comparator_pair_in_macro in
signoff/pending).
The open items are listed in signoff/pending, and the design notes record
the attempts on the rows that are not met.

## 2 Use

The main job, the efficiency testbench at the typical corner:

    make efficiency

The tests, as CI runs them (the measurement unit tests, then `signoff run` on
every configuration in signoff/):

    make test

The comparator pair's layout is drawn by `make layout` (build/layout), and
its picture for the documents by `make layout-figure`.

Records outside CI are make targets: `make timing` (cost of the active cycles
at tt), `make corners` (the block testbenches at every corner),
`make crossings` (the block testbenches at the four crossings of process,
supply, temperature and passives), `make mismatch` (efficiency under
mismatch, 5 samples at tt), `make forced-codes` (efficiency with the rise
code held at each end of its range), `make powerup-pd-high` (the first
power-up with PD high at ss_cold and ff_hot) and `make pd-toggle` (PD taken
high for 40 cycles in each phase of acquisition and tracking, then the wake
again, at tt). Their results are recorded in doc/design_notes.rst.

## 3 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen,
KLayout, Python 3 with NumPy and pytest, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command
of this workplace, which the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## 4 Layout of the repository

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| netlist/   | One SPICE subcircuit per leaf block, the top levels, the logic cosimulation |
| layout/    | Magic Tcl generator of the comparator pair and its picture script |
| rtl/       | The tuning logic in SystemVerilog and its d_cosim wrapper     |
| benches/   | ngspice testbenches and the shared inductive link             |
| measure/   | Efficiency, reverse-charge, wake, power-up, device-stress and timing measurements |
| tests/     | Unit tests of the measurements, the logic testbench, planted faults |
| signoff/   | Sign-off configurations, the locked limits and the open items |
| sweeps/    | Configurations of the crossings and mismatch runs outside CI  |
| doc/       | Review record, design notes and figures                       |
