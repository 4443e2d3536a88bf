powerdown bench
* ----------------------------------------------------------------------------
* powerdown.sp    Supply current with PD high
* ----------------------------------------------------------------------------

.include ../netlist/maaduct.spice
.include ../netlist/tuning_logic_cosim.spice

* Supply and pins
Vdc    VDC_SOURCE 0 {vdd}
Vmeter VDC_SOURCE VDC 0
Rpd    PD VDC 1k
Rtrim2 TRIM2 VDC 1k

* Coil and tank without EMF
Rcoil  AC1 COIL 5.96
Lcoil  COIL AC2 2.1u
XCtank AC1 AC2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36

Xmacro AC1 AC2 VDC VDD18 0 PD TRIM2 0 0 maaduct

* The current is taken from a transient because an operating point of the
* latches can settle in a state that the transient never reaches.
.tran 10n 20u 0 50n
.meas tran idd_ua avg par('1e6 * i(Vmeter)') from=15u to=20u
.meas tran vdd18_v avg v(VDD18) from=15u to=20u
