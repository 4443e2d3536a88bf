* ----------------------------------------------------------------------------
* bias.spice    PTAT current, trimmed reference and lead voltage
* ----------------------------------------------------------------------------

.subckt bias VDC ENB TRIM2 TRIM1 TRIM0 VSS VREF VLEAD IBC1 IBC2 IBL IBP

* ----------------------------------------------------------------------------
* Enable and trim inverters
* ----------------------------------------------------------------------------

XMPEN  ENBN   ENB    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ static logic
XMNEN  ENBN   ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ static logic

XMPT2  TRIM2N TRIM2  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ static pin, minimum
XMNT2  TRIM2N TRIM2  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ static pin, minimum
XMPT1  TRIM1N TRIM1  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ static pin, minimum
XMNT1  TRIM1N TRIM1  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ static pin, minimum
XMPT0  TRIM0N TRIM0  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ static pin, minimum
XMNT0  TRIM0N TRIM0  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ static pin, minimum

* ----------------------------------------------------------------------------
* PMOS mirror, 5 uA unit
* ----------------------------------------------------------------------------

XMP1   E1     PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit 5 uA, long L keeps gm/ID low for ratio accuracy
XMP2   A      PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit, own instance to match MP1
XMP3   VREF   PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=12 l=16 nf=3 ad=2.32 as=2.32 pd=18.3 ps=18.3  $ three units, the tap divider is then a small share
XMP4   NB     PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit into the sink reference
XMP5   TAIL   PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit, amplifier tail
XMP6   X      PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=16 nf=2 ad=1.74 as=1.74 pd=13.7 ps=13.7   $ two units, slew of the follower node
XMP7   VG     PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ eighth of a unit, lead replica
XMP8   PG     PG     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit diode, sets PG from MN8

* ----------------------------------------------------------------------------
* Delta-VBE core
* ----------------------------------------------------------------------------

* A servo amplifier forces E1 = A in place of a MOS beta multiplier, which would
* need two thick-oxide VGS and a VBE in one stack and does not fit 3.0 V at ss.

XQ1    VSS    VSS    E1            sky130_fd_pr__pnp_05v5_W3p40L3p40                                                 $ one unit
XQ2    VSS    VSS    E2            sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24                                            $ 24 units, 82 mV delta-VBE
XRPT   A      E2     VSS           sky130_fd_pr__res_high_po         w=2 l=100.7                                     $ 16.4 kohm, 5 uA from 82 mV

* ----------------------------------------------------------------------------
* Servo amplifier and PG driver
* ----------------------------------------------------------------------------

* PMOS inputs because E1 and A sit near one VBE
XMPA   DA     E1     TAIL   VDC    sky130_fd_pr__pfet_g5v0d10v5      w=160 l=8 nf=16 ad=24.6 as=24.6 pd=180 ps=180   $ offset lands six-fold in VREF
XMPB   O      A      TAIL   VDC    sky130_fd_pr__pfet_g5v0d10v5      w=160 l=8 nf=16 ad=24.6 as=24.6 pd=180 ps=180   $ matched to MPA
XMNA   DA     DA     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=6 l=16 ad=1.74 as=1.74 pd=12.6 ps=12.6        $ load, strong inversion keeps its offset small
XMNB   O      DA     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=6 l=16 ad=1.74 as=1.74 pd=12.6 ps=12.6        $ matched to MNA
XMN8   PG     O      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=12 l=16 ad=3.48 as=3.48 pd=24.6 ps=24.6       $ twice MNA at twice the current, O sits at DA
XCO    O      VSS                  sky130_fd_pr__cap_mim_m3_1        w=63 l=63                                       $ 8 pF, dominant pole, PG and the emitters sit above 2 MHz

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

XMPSU  S      ENBN   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak pull-up, well under 1 uA
XMNSU1 S      NB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA once running, outweighs MPSU
* S is clamped at two VGS, so the kick lifts O only to about its working level.
* An unclamped kick drove VREF to 1.9 V and VDD18 to 2.8 V during wake.
XMNSC1 S      S      SC     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ clamp diode, sets the kick level
XMNSC2 SC     SC     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ clamp diode, sets the kick level
XMNSU2 VDC    S      O      VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ kick follower, starts in about 2 us

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

XMPOFF PG     ENB    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ holds the mirror off
XMNOF1 NB     ENBN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ sink outputs off
XMNOF2 S      ENBN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ keeps MNSU2 from fighting MPOFF
XMNOF3 O      ENBN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ PG driver off
XMNOF4 X      ENBN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ lead shunt off
XMNOF5 VLEAD  ENBN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ lead rail defined low

* ----------------------------------------------------------------------------
* Reference with trim
* ----------------------------------------------------------------------------

* A segment is shorted while its trim bit is low, so VREF rises with the code
XRB    VREF   R2     VSS           sky130_fd_pr__res_high_po         w=2 l=157.1                                     $ PTAT share of VREF at code 100
XRT2   R2     R1     VSS           sky130_fd_pr__res_high_po         w=2 l=35                                        $ four steps
XRT1   R1     R0     VSS           sky130_fd_pr__res_high_po         w=2 l=17.5                                      $ two steps
XRT0   R0     E3     VSS           sky130_fd_pr__res_high_po         w=2 l=8.7                                       $ one step, 18 mV (1.5 %) at 14 uA
XMS2   R2     TRIM2N R1     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6       $ on-resistance well below a step
XMS1   R1     TRIM1N R0     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6       $ on-resistance well below a step
XMS0   R0     TRIM0N E3     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6       $ on-resistance well below a step
XQ3    VSS    VSS    E3            sky130_fd_pr__pnp_05v5_W3p40L3p40                                                 $ one unit, VBE of the reference

* ----------------------------------------------------------------------------
* Lead voltage
* ----------------------------------------------------------------------------

* The replica current flows into the tap and lifts it, so RD2 is sized with it
XRD1   VREF   TAP    VSS           sky130_fd_pr__res_high_po         w=1 l=1230                                      $ 400 kohm, 1.25 uA from VREF
XRD2   TAP    VSS    VSS           sky130_fd_pr__res_high_po         w=1 l=1190                                      $ 386 kohm, tap near 0.7 V with the replica current
XMNR   VG     VG     TAP    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1.25 l=1 ad=0.363 as=0.363 pd=3.08 ps=3.08    $ lower density than MNS, places VLEAD at 0.70 V
XMNS   X      VG     VLEAD  VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6          $ sense device of the flipped follower
XMNSH  VLEAD  X      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6          $ shunt, sinks 10 uA plus up to 40 uA of lead current
XCX    X      VSS                  sky130_fd_pr__cap_mim_m3_1        w=7 l=7                                         $ 0.1 pF, follower compensation
XCL    VLEAD  VSS                  sky130_fd_pr__cap_mim_m3_1        w=70 l=70                                       $ 10 pF, holds VLEAD while the shunt catches up

* ----------------------------------------------------------------------------
* Sink outputs
* ----------------------------------------------------------------------------

XMND   NB     NB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ reference diode, 5 uA
XMIC1  IBC1   NB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6         $ 10 uA to comparator pair 1
XMIC2  IBC2   NB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6         $ 10 uA to comparator pair 2
XMIL   IBL    NB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA to the LDO
XMIP   IBP    NB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA to power control

.ends bias
