* ----------------------------------------------------------------------------
* inductive_link.spice    Coil, tank, reservoir, load and transmitter loop
* ----------------------------------------------------------------------------

* The transmitter sets its EMF amplitude from the VDC error, with an integral
* and a proportional part, and holds both while FREEZE is high, so a
* measurement window sees a fixed source and the amplitude stays continuous at
* the freeze. The proportional part is limited, so a start from zero ramps.
.subckt inductive_link AC1 AC2 VDC VSS FREEZE vset=3.3 amplitude0=2.5
+ current0=0 gain=4e5 kp=3 pmax=0.3 rload=500

* Receive coil, 2.1 uH with Q 30 at 13.56 MHz
Bemf   coil   AC2    V = (v(integral, VSS) + v(proportional, VSS)) * sin(2 * pi * 13.56e6 * time)
Rcoil  coil   coil_l 5.96
Lcoil  coil_l AC1    2.1u ic={current0}

* Tank, 66 pF MIM across the coil terminals
XCtank AC1    AC2    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36

* Reservoir and load, the load current read through its own ammeter
Cres   VDC    VSS    4.7n
Vload  VDC    load   0
Rload  load   VSS    {rload}

* Transmitter loop
Bloop  VSS    integral I = (v(FREEZE, VSS) < 0.5) ? gain * 1e-9 * (vset - v(VDC, VSS)) : 0
Cint   integral VSS 1n ic={amplitude0}
Bprop  VSS    proportional I = (v(FREEZE, VSS) < 0.5) ?
+ 1e-3 * (max(-pmax, min(pmax, kp * (vset - v(VDC, VSS)))) - v(proportional, VSS)) : 0
Cprop  proportional VSS 1p

.ends inductive_link
