* ----------------------------------------------------------------------------
* comparator_pair.spice    rise and fall edge comparators of one side
* ----------------------------------------------------------------------------

.subckt comparator_pair AC VLEAD IBC LEAD RC1 RC2 RC3 RC4 RC5 RC6 RC7
+ FC1 FC2 FC3 FC4 FC5 FC6 FC7 FC8 FC9 FC10 FC11 FC12 FC13 FC14 FC15 FC16 FC17 FC18 FC19 FC20 FC21 FC22 FC23
+ RISE FALL VDD18 VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IBC diode and mirrors, 10 uA per 4/1 unit
XMB     IBC    IBC    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA in weak inversion, L 1 for matching
XMFRP   VGF    IBC    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1x, fall reference 10 uA
XMFAP   XF     IBC    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=32    l=1    nf=8  ad=5.22   as=5.22   pd=38.61  ps=38.61  $ 8x, fall array 80 uA sets its speed
XMRRP   VGR    IBC    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1x, rise reference 10 uA
XMRAP   XR     IBC    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=8     l=1    nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ 2x, rise array 20 uA
XMNBP   VBN    IBC    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1x, feeds the NMOS bias diode
XMNB    VBN    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8      w=2     l=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 10 uA diode for the gain stage sinks

* ----------------------------------------------------------------------------
* Fall comparator
* ----------------------------------------------------------------------------

* reference and gate bias
* VGF is decoupled because 24 input gates pull it by about 60 mV when AC
* slews through VSS, which delayed the next fall decision by several ns.
XMFR    VGF    VGF    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=14    l=0.5  nf=2  ad=3.045  as=3.045  pd=21.87  ps=21.87  $ sets n = 24 near +20 mV
XCF     VGF    VSS    sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                         $ 3.2 pF, holds VGF against AC coupling

* unit array, unit 0 hard-wired on, separate instances for separate mismatch draws
XMFU0   XF     VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ 8/0.5, moderate inversion at 80 uA for speed
XMFU1   FD1    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS1   XF     FC1    FD1    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drain switch, 1 um keeps drop under 20 mV
XMFU2   FD2    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS2   XF     FC2    FD2    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU3   FD3    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS3   XF     FC3    FD3    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU4   FD4    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS4   XF     FC4    FD4    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU5   FD5    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS5   XF     FC5    FD5    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU6   FD6    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS6   XF     FC6    FD6    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU7   FD7    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS7   XF     FC7    FD7    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU8   FD8    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS8   XF     FC8    FD8    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU9   FD9    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS9   XF     FC9    FD9    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU10  FD10   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS10  XF     FC10   FD10   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU11  FD11   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS11  XF     FC11   FD11   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU12  FD12   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS12  XF     FC12   FD12   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU13  FD13   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS13  XF     FC13   FD13   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU14  FD14   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS14  XF     FC14   FD14   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU15  FD15   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS15  XF     FC15   FD15   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU16  FD16   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS16  XF     FC16   FD16   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU17  FD17   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS17  XF     FC17   FD17   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU18  FD18   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS18  XF     FC18   FD18   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU19  FD19   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS19  XF     FC19   FD19   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU20  FD20   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS20  XF     FC20   FD20   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU21  FD21   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS21  XF     FC21   FD21   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU22  FD22   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS22  XF     FC22   FD22   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMFU23  FD23   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5  nf=2  ad=1.74   as=1.74   pd=12.87  ps=12.87  $ unit
XMFS23  XF     FC23   FD23   VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch

* clamp and gain stage
* The clamp holds XF about 0.25 V under the trip of MFY, so the node recovers
* fast when AC rises through the threshold. It draws current from VDD18 while
* AC is below the threshold.
XMFC    VDD18  VDD18  XF     VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clamp level near 0.7 V
XMFY    YF     XF     VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ trip near 0.95 V against 20 uA
XMFYN   YF     VBN    VSS    VSS    sky130_fd_pr__nfet_01v8      w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2x sink, 20 uA

* output buffer
XMFIN1  ZF     YF     VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ small first stage
XMFIP1  ZF     YF     VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for balanced edges
XMFIN2  FALL   ZF     VSS    VSS    sky130_fd_pr__nfet_01v8      w=1.68  l=0.15 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives 25 fF under 100 ps
XMFIP2  FALL   ZF     VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15 nf=1  ad=0.974  as=0.974  pd=7.3    ps=7.3    $ 2x for balanced edges

* ----------------------------------------------------------------------------
* Rise comparator
* ----------------------------------------------------------------------------

* reference and lead switch
XMRR    VGR    VGR    SR     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ sets n = 8 near the source level
XMLH    SR     LEAD   VLEAD  VSS    sky130_fd_pr__nfet_01v8      w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA into VLEAD, under 10 mV drop
XMLL    SR     LEADB  VSS    VSS    sky130_fd_pr__nfet_01v8      w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches MLH
XMLIN   LEADB  LEAD   VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum
XMLIP   LEADB  LEAD   VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ 2x for balanced edges

* unit array, unit 0 hard-wired on
XMRU0   XR     VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 1/0.5, strong inversion widens the range
XMRU1   RD1    VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XMRS1   XR     RC1    RD1    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drain switch, same as the fall array
XMRU2   RD2    VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XMRS2   XR     RC2    RD2    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMRU3   RD3    VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XMRS3   XR     RC3    RD3    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMRU4   RD4    VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XMRS4   XR     RC4    RD4    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMRU5   RD5    VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XMRS5   XR     RC5    RD5    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMRU6   RD6    VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XMRS6   XR     RC6    RD6    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMRU7   RD7    VGR    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XMRS7   XR     RC7    RD7    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch

* clamp and gain stage
XMRC    VDD18  VDD18  XR     VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same clamp as the fall side
XMRY    YR     XR     VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same trip as MFY
XMRYN   YR     VBN    VSS    VSS    sky130_fd_pr__nfet_01v8      w=2     l=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1x sink, 10 uA

* output buffer
XMRIN1  ZR     YR     VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ small first stage
XMRIP1  ZR     YR     VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2x for balanced edges
XMRIN2  RISE   ZR     VSS    VSS    sky130_fd_pr__nfet_01v8      w=1.68  l=0.15 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ drives 25 fF under 100 ps
XMRIP2  RISE   ZR     VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15 nf=1  ad=0.974  as=0.974  pd=7.3    ps=7.3    $ 2x for balanced edges

.ends comparator_pair
