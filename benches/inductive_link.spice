* ----------------------------------------------------------------------------
* inductive_link.spice    Coil, tank, reservoir, load and transmitter loop
* ----------------------------------------------------------------------------

* The transmitter integrates the VDC error into its EMF amplitude and holds it
* while FREEZE is high, so a measurement window sees a fixed source. An
* integral-only loop keeps the amplitude continuous at the freeze.
.subckt inductive_link AC1 AC2 VDC VSS FREEZE vset=3.3 amplitude0=2.5
+ current0=0 gain=4e5

* Receive coil, 2.1 uH with Q 30 at 13.56 MHz
Bemf   coil   AC2    V = v(amplitude, VSS) * sin(2 * pi * 13.56e6 * time)
Rcoil  coil   coil_l 5.96
Lcoil  coil_l AC1    2.1u ic={current0}

* Tank, 66 pF MIM across the coil terminals
XCtank AC1    AC2    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36

* Reservoir and load
Cres   VDC    VSS    4.7n
Rload  VDC    VSS    500

* Transmitter loop
Bloop  VSS    amplitude I = (v(FREEZE, VSS) < 0.5) ? gain * 1e-9 * (vset - v(VDC, VSS)) : 0
Camp   amplitude VSS 1n ic={amplitude0}

.ends inductive_link
