* ----------------------------------------------------------------------------
* bias.spice    beta-multiplier bias, reference and lead voltage
* ----------------------------------------------------------------------------

.subckt bias VDC ENB TRIM2 TRIM1 TRIM0 VSS VREF VLEAD IBC1 IBC2 IBL IBP

* ----------------------------------------------------------------------------
* Enable and trim inverters
* ----------------------------------------------------------------------------

XMPEN  ENBN    ENB     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ static logic
XMNEN  ENBN    ENB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static logic

XMPT2  TRIM2N  TRIM2   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static pin, minimum
XMNT2  TRIM2N  TRIM2   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static pin, minimum
XMPT1  TRIM1N  TRIM1   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static pin, minimum
XMNT1  TRIM1N  TRIM1   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static pin, minimum
XMPT0  TRIM0N  TRIM0   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static pin, minimum
XMNT0  TRIM0N  TRIM0   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static pin, minimum

* ----------------------------------------------------------------------------
* Beta-multiplier core, 2.5 uA a branch
* ----------------------------------------------------------------------------

* MN1 and MN2 run at equal current, so E1 and A meet and the delta-VBE of
* Q1 and Q2 stands across RC. Their offset adds to that 82 mV directly.
XMP1   NG      PG      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=30 l=15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16     $ unit, 450 um2 for 0.5% ratio sigma against MP2
XMP2   PG      PG      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=30 l=15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16     $ unit diode, 0.2 to 0.3 V overdrive
XMN1   NG      NG      E1     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=80 l=5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61  $ weak inversion, 400 um2 for 0.6 mV pair sigma
XMN2   PG      NG      A      VSS    sky130_fd_pr__nfet_g5v0d10v5      w=80 l=5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61  $ matched to MN1
XQ1    VSS     VSS     E1            sky130_fd_pr__pnp_05v5_W3p40L3p40                                                    $ one unit
XQ2    VSS     VSS     E2            sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24                                               $ 24 units around Q1, 82 mV delta-VBE at 27 C
XRC    A       E2      VSS           sky130_fd_pr__res_high_po         w=1 l=100                                          $ 33 kohm, 2.5 uA from 82 mV

* ----------------------------------------------------------------------------
* Mirror outputs
* ----------------------------------------------------------------------------

XMP3   VREF    PG      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=30 l=15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16     $ unit into the reference string
* Short copies keep PG light for start-up. At L 5 a copy runs 8% rich, so
* the sink copy is narrowed to match.
XMP4   NB      PG      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=9.3 l=5 ad=2.697 as=2.697 pd=19.18 ps=19.18      $ unit into the sink diode
XMP5   X       PG      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=20 l=5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87    $ 5.5 uA into the lead follower
XMP6   VG      PG      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 0.66 uA, lead replica

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* S is held high in power-down, so the kick starts with the enable. MPK feeds
* the NMOS diode until the sink diode copy outweighs the weak pull-up on S, at
* about a tenth of the working current. A kick from PG into NG would stack
* both diodes and stall near 3 V. A stronger kick, with a second one on PG,
* lifted VREF 3 to 5% over its final value while the PMOS diode caught up.
XMPSU1 SU1     ENBN    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ weak pull-up, three in series
XMPSU2 SU2     ENBN    SU1    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ 0.5 uA at 3.3 V
XMPSU3 S       ENBN    SU2    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ 0.5 uA at 3.3 V
XMNSD  S       NB      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87     $ twice the sink diode, ten times the pull-up once running
XMPSI  SN      S       VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static logic
XMNSI  SN      S       VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static logic
XMPKE  KE      ENBN    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ kick path open in power-down
XMPK   NG      SN      KE     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ weak kick into the NMOS diode

* STARTED lets IBP through only after S has fallen, so power control sees
* no current before the core runs on its own
XMPG1  GS      ENBN    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static NOR
XMPG2  STARTED S       GS     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static NOR
XMNG1  STARTED S       VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static NOR
XMNG2  STARTED ENBN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static NOR

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

XMPOFF PG      ENB     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror off
XMNOF1 NG      ENBN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ NMOS diode off
XMNOF2 NB      ENBN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ sinks off
XMPOF3 S       ENB     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ kick armed
XMNOF4 X       ENBN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ lead shunt off
XMNOF5 VLEAD   ENBN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ lead rail defined low
XMNOF6 VREF    ENBN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ reference defined low

* ----------------------------------------------------------------------------
* Reference string with trim
* ----------------------------------------------------------------------------

* A segment is shorted while its trim bit is low, so VREF rises with the code
XRV    VREF    R2      VSS           sky130_fd_pr__res_high_po         w=1 l=490.4                                        $ PTAT share of VREF at code 100
XRT2   R2      R1      VSS           sky130_fd_pr__res_high_po         w=1 l=88.5                                         $ four steps
XRT1   R1      R0      VSS           sky130_fd_pr__res_high_po         w=1 l=43.2                                         $ two steps
XRT0   R0      E3      VSS           sky130_fd_pr__res_high_po         w=1 l=21                                           $ one step, 18 mV (1.5%) at 2.5 uA
XMS2   R2      TRIM2N  R1     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ on-resistance well below a step
XMS1   R1      TRIM1N  R0     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ on-resistance well below a step
XMS0   R0      TRIM0N  E3     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ on-resistance well below a step
XQ3    VSS     VSS     E3            sky130_fd_pr__pnp_05v5_W3p40L3p40                                                    $ VBE of the reference, also the lead tap
XCREF  VREF    VSS                   sky130_fd_pr__cap_mim_m3_1        w=16 l=16                                          $ 0.5 pF against LDO kickback

* ----------------------------------------------------------------------------
* Lead voltage
* ----------------------------------------------------------------------------

XMNR   VG      VG      E3     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ replica near the density of MNS, VLEAD follows E3
XMNS   X       VG      VLEAD  VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ sense device of the flipped follower
XMNSH  VLEAD   X       VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ shunt, sinks 5 uA plus up to 40 uA of lead current
XCX    X       VSS                   sky130_fd_pr__cap_mim_m3_1        w=7 l=7                                            $ 0.1 pF, follower compensation
XCL    VLEAD   VSS                   sky130_fd_pr__cap_mim_m3_1        w=70 l=70                                          $ 10 pF, holds VLEAD while the shunt catches up

* ----------------------------------------------------------------------------
* Sink outputs
* ----------------------------------------------------------------------------

XMND   NB      NB      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ sink diode, 2.5 uA
XMIC1  IBC1    NB      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45      $ 10 uA to comparator pair 1
XMIC2  IBC2    NB      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45      $ 10 uA to comparator pair 2
XMIL   IBL     NB      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87     $ 5 uA to the LDO
XMIP   IBPX    NB      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87     $ 5 uA to power control
XMIPS  IBP     STARTED IBPX   VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ open until the core has started

.ends bias
