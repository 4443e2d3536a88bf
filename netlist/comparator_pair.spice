* ----------------------------------------------------------------------------
* comparator_pair.spice    rise and fall edge comparators of one side
* ----------------------------------------------------------------------------

.subckt comparator_pair AC VLEAD IBC LEAD RC1 RC2 RC3 RC4 RC5 RC6 RC7
+ FC1 FC2 FC3 FC4 FC5 FC6 FC7 FC8 FC9 FC10 FC11 FC12
+ FC13 FC14 FC15 FC16 FC17 FC18 FC19 FC20 FC21 FC22 FC23
+ RISE FALL EN_HV VDC VDD18 VSS VSSF

* ----------------------------------------------------------------------------
* Bias from IBC and enable
* ----------------------------------------------------------------------------

* enable inverter
XMEP     ENB    EN_HV  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ static, minimum
XMEN     ENB    EN_HV  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ static, minimum

* PMOS master, 10 uA per w=10 l=2 unit
XMPB     IBC    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=10     l=2    nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58    $ diode for the 10 uA that the bias block sinks
XMPBX    IBC    EN_HV  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ parks every source at VDC while disabled

* cascode gates, array nodes near 1.5 V (fall) and 2.2 V (rise)
XMPCB    VCPR   IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=5      l=2    nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58    $ half unit, 5 uA into the string
XRCP1    VCPR   VCPF   VSS    sky130_fd_pr__res_high_po w=0.5 l=150  $ VCPR near 0.85 V
XRCP2    VCPF   NCP    VSS    sky130_fd_pr__res_high_po w=0.5 l=76   $ VCPF near 0.29 V
XMNCS    NCP    EN_HV  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ opens the string while disabled
XMPCX    VCPR   EN_HV  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ cascode gates to VDC cut both arrays

* clamp gate, replica of fall cascode and follower at 5 uA
* XCL holds VCL while AC sits on its junction. Without it the clamp gate
* charge pulled VCL down to about 0.8 V and its overshoot on recovery ended
* the fall decision near -40 mV even at fall code 24.
XMPLB    VCL    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=5      l=2    nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58    $ half unit, 5 uA
XMNLD    VCL    VCL    NLR    NLR    sky130_fd_pr__nfet_g5v0d10v5  w=4      l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58     $ replica of the follower clamps, body on source
XMPLR    VSS    VCPF   NLR    NLR    sky130_fd_pr__pfet_g5v0d10v5  w=3.7    l=1    nf=1  ad=1.073   as=1.073   pd=7.98    ps=7.98     $ fall cascode replica at its trip density
XMNLX    VCL    ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ clamps off while disabled
XCL      VCL    VSS    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4              $ 1 pF, holds VCL through the junction phase

* thin-oxide bias, 10 uA each
XMPNB    VBN    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=10     l=2    nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58    $ one unit
XMNB     VBN    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8       w=2      l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ L 1 for matching
XMNBX    VBN    ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ VBN held low while disabled
XMNBP    VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8       w=2      l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ copy of XMNB
XMPBP    VBP    VBP    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=4      l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58     $ master of the trip currents

* ----------------------------------------------------------------------------
* Fall comparator
* ----------------------------------------------------------------------------

* reference, returned to the switch source by its own line (VSSF)
XMRFP    VGF    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=20     l=2    nf=2  ad=2.9     as=5.8     pd=20.58   ps=41.16    $ 20 uA, lower VGF impedance
XMFR     DFR    VGF    VSSF   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=42.9   l=2    nf=2  ad=6.22    as=12.441  pd=43.48   ps=86.96    $ threshold zero near code 21 at tt
XMFRS    VGF    VDD18  DFR    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=10.725 l=0.5  nf=1  ad=3.11    as=3.11    pd=22.03   ps=22.03    $ gives XMFR the drain voltage of the units
XMFRX    VGF    ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ VGF held low while disabled
XCF      VGF    VSS    sky130_fd_pr__cap_mim_m3_1 w=40 l=40                  $ 3.2 pF against the gate charge of the units

* graded unit array, unit 0 hard-wired
XMFU0    FD0    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=40.35  l=2    nf=2  ad=11.701  as=5.851   pd=81.86   ps=40.93    $ base
XMFS0    XAF    VDD18  FD0    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=10.088 l=0.5  nf=1  ad=2.925   as=2.925   pd=20.755  ps=20.755   $ quarter of its unit
XMFU1    FD1    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=6.064  l=2    nf=1  ad=1.759   as=1.759   pd=12.708  ps=12.708   $ coarse step
XMFS1    XAF    FC1    FD1    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1.516  l=0.5  nf=1  ad=0.44    as=0.44    pd=3.612   ps=3.612    $ quarter of its unit
XMFU2    FD2    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=6.975  l=2    nf=1  ad=2.023   as=2.023   pd=14.53   ps=14.53    $ coarse step
XMFS2    XAF    FC2    FD2    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1.744  l=0.5  nf=1  ad=0.506   as=0.506   pd=4.067   ps=4.067    $ quarter of its unit
XMFU3    FD3    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=8.023  l=2    nf=2  ad=2.327   as=1.163   pd=17.206  ps=8.603    $ coarse step
XMFS3    XAF    FC3    FD3    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.006  l=0.5  nf=1  ad=0.582   as=0.582   pd=4.591   ps=4.591    $ quarter of its unit
XMFU4    FD4    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.788  l=2    nf=1  ad=0.809   as=0.809   pd=6.156   ps=6.156    $ medium step
XMFS4    XAF    FC4    FD4    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.697  l=0.5  nf=1  ad=0.202   as=0.202   pd=1.974   ps=1.974    $ quarter of its unit
XMFU5    FD5    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.42   l=2    nf=1  ad=0.702   as=0.702   pd=5.42    ps=5.42     $ fine step
XMFS5    XAF    FC5    FD5    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.605  l=0.5  nf=1  ad=0.175   as=0.175   pd=1.79    ps=1.79     $ quarter of its unit
XMFU6    FD6    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.511  l=2    nf=1  ad=0.728   as=0.728   pd=5.602   ps=5.602    $ fine step
XMFS6    XAF    FC6    FD6    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.628  l=0.5  nf=1  ad=0.182   as=0.182   pd=1.836   ps=1.836    $ quarter of its unit
XMFU7    FD7    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.606  l=2    nf=1  ad=0.756   as=0.756   pd=5.792   ps=5.792    $ fine step
XMFS7    XAF    FC7    FD7    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.651  l=0.5  nf=1  ad=0.189   as=0.189   pd=1.883   ps=1.883    $ quarter of its unit
XMFU8    FD8    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.704  l=2    nf=1  ad=0.784   as=0.784   pd=5.988   ps=5.988    $ fine step
XMFS8    XAF    FC8    FD8    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.676  l=0.5  nf=1  ad=0.196   as=0.196   pd=1.932   ps=1.932    $ quarter of its unit
XMFU9    FD9    VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.806  l=2    nf=1  ad=0.814   as=0.814   pd=6.192   ps=6.192    $ fine step
XMFS9    XAF    FC9    FD9    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.702  l=0.5  nf=1  ad=0.203   as=0.203   pd=1.983   ps=1.983    $ quarter of its unit
XMFU10   FD10   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.912  l=2    nf=1  ad=0.844   as=0.844   pd=6.404   ps=6.404    $ fine step
XMFS10   XAF    FC10   FD10   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.728  l=0.5  nf=1  ad=0.211   as=0.211   pd=2.036   ps=2.036    $ quarter of its unit
XMFU11   FD11   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.022  l=2    nf=1  ad=0.876   as=0.876   pd=6.624   ps=6.624    $ fine step
XMFS11   XAF    FC11   FD11   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.755  l=0.5  nf=1  ad=0.219   as=0.219   pd=2.091   ps=2.091    $ quarter of its unit
XMFU12   FD12   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.136  l=2    nf=1  ad=0.909   as=0.909   pd=6.852   ps=6.852    $ fine step
XMFS12   XAF    FC12   FD12   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.784  l=0.5  nf=1  ad=0.227   as=0.227   pd=2.148   ps=2.148    $ quarter of its unit
XMFU13   FD13   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.254  l=2    nf=1  ad=0.944   as=0.944   pd=7.088   ps=7.088    $ fine step
XMFS13   XAF    FC13   FD13   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.814  l=0.5  nf=1  ad=0.236   as=0.236   pd=2.207   ps=2.207    $ quarter of its unit
XMFU14   FD14   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.376  l=2    nf=1  ad=0.979   as=0.979   pd=7.332   ps=7.332    $ fine step
XMFS14   XAF    FC14   FD14   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.844  l=0.5  nf=1  ad=0.245   as=0.245   pd=2.268   ps=2.268    $ quarter of its unit
XMFU15   FD15   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.504  l=2    nf=1  ad=1.016   as=1.016   pd=7.588   ps=7.588    $ fine step
XMFS15   XAF    FC15   FD15   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.876  l=0.5  nf=1  ad=0.254   as=0.254   pd=2.332   ps=2.332    $ quarter of its unit
XMFU16   FD16   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.636  l=2    nf=1  ad=1.054   as=1.054   pd=7.852   ps=7.852    $ fine step
XMFS16   XAF    FC16   FD16   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.909  l=0.5  nf=1  ad=0.264   as=0.264   pd=2.398   ps=2.398    $ quarter of its unit
XMFU17   FD17   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.773  l=2    nf=1  ad=1.094   as=1.094   pd=8.126   ps=8.126    $ fine step
XMFS17   XAF    FC17   FD17   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.943  l=0.5  nf=1  ad=0.274   as=0.274   pd=2.466   ps=2.466    $ quarter of its unit
XMFU18   FD18   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.915  l=2    nf=1  ad=1.135   as=1.135   pd=8.41    ps=8.41     $ fine step
XMFS18   XAF    FC18   FD18   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.979  l=0.5  nf=1  ad=0.284   as=0.284   pd=2.538   ps=2.538    $ quarter of its unit
XMFU19   FD19   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4.062  l=2    nf=1  ad=1.178   as=1.178   pd=8.704   ps=8.704    $ fine step
XMFS19   XAF    FC19   FD19   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1.016  l=0.5  nf=1  ad=0.294   as=0.294   pd=2.611   ps=2.611    $ quarter of its unit
XMFU20   FD20   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=5.078  l=2    nf=1  ad=1.473   as=1.473   pd=10.736  ps=10.736   $ medium step
XMFS20   XAF    FC20   FD20   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1.27   l=0.5  nf=1  ad=0.368   as=0.368   pd=3.119   ps=3.119    $ quarter of its unit
XMFU21   FD21   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=5.308  l=2    nf=1  ad=1.539   as=1.539   pd=11.196  ps=11.196   $ medium step
XMFS21   XAF    FC21   FD21   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1.327  l=0.5  nf=1  ad=0.385   as=0.385   pd=3.234   ps=3.234    $ quarter of its unit
XMFU22   FD22   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=18.367 l=2    nf=2  ad=5.326   as=2.663   pd=37.894  ps=18.947   $ coarse step
XMFS22   XAF    FC22   FD22   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4.592  l=0.5  nf=1  ad=1.332   as=1.332   pd=9.764   ps=9.764    $ quarter of its unit
XMFU23   FD23   VGF    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=21.127 l=2    nf=2  ad=6.127   as=3.063   pd=43.414  ps=21.707   $ coarse step
XMFS23   XAF    FC23   FD23   VSS    sky130_fd_pr__nfet_g5v0d10v5  w=5.282  l=0.5  nf=1  ad=1.532   as=1.532   pd=11.143  ps=11.143   $ quarter of its unit

* array source, cascode and clamp
XMSRCF   XAF    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=60     l=2    nf=6  ad=8.7     as=11.6    pd=61.74   ps=82.32    $ 60 uA into the array node
XMCASF   XSF    VCPF   XAF    XAF    sky130_fd_pr__pfet_g5v0d10v5  w=20     l=1    nf=2  ad=2.9     as=5.8     pd=20.58   ps=41.16    $ body on source, cuts off when the units take all
XMLIMF   NFF    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=100    l=2    nf=10 ad=14.5    as=17.4    pd=102.9   ps=123.48   $ bounds the clamp at 100 uA
XMCLPF   NFF    VCL    XAF    XAF    sky130_fd_pr__nfet_g5v0d10v5  w=12     l=1    nf=1  ad=3.48    as=3.48    pd=24.58   ps=24.58    $ clamps XAF just under its trip level

* summing node and gain stage
XMKAF    XSF    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=5      l=2    nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58    $ keeps the diode alive, 5 uA
XMDIF    XSF    XSF    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2      l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ thick, the cascode well can pull the node below VSS
XMMIF    YF     XSF    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4      l=1    nf=2  ad=0.58    as=1.16    pd=4.58    ps=9.16     $ mirror gain 2
XMLDF    YF     VBP    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=20     l=1    nf=4  ad=2.9     as=4.35    pd=21.16   ps=31.74    $ 50 uA trip current
XMYXF    YF     ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ output held low while disabled

* output buffer
XMIN1F   ZF     YF     VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ small first stage
XMIP1F   ZF     YF     VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=1.68   l=0.15 nf=1  ad=0.487   as=0.487   pd=3.94    ps=3.94     $ 2x for balanced edges
XMIN2F   FALL   ZF     VSS    VSS    sky130_fd_pr__nfet_01v8       w=1.68   l=0.15 nf=1  ad=0.487   as=0.487   pd=3.94    ps=3.94     $ drives 25 fF of logic input and wire
XMIP2F   FALL   ZF     VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=3.36   l=0.15 nf=1  ad=0.974   as=0.974   pd=7.3     ps=7.3      $ 2x for balanced edges

* ----------------------------------------------------------------------------
* Rise comparator
* ----------------------------------------------------------------------------

* references with and without the lead, each held on its own capacitor
* The units' gate VGU is switched between them, so the lead takes effect
* without waiting for one reference to slew by 0.7 V.
XMRLP    VGRL   IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=10     l=2    nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 10 uA into VLEAD
XMRL     VGRL   VGRL   VLEAD  VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.95   l=5    nf=1  ad=0.275   as=0.275   pd=2.48    ps=2.48     $ strong inversion, centers the trim on the lead
XMRLX    VGRL   ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ held low while disabled
XCRL     VGRL   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30                  $ 1.8 pF, absorbs the charge of VGU
XMR0P    VGR0   IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=10     l=2    nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 10 uA
XMR0     VGR0   VGR0   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.95   l=5    nf=1  ad=0.275   as=0.275   pd=2.48    ps=2.48     $ same as XMRL
XMR0X    VGR0   ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ held low while disabled
XCR0     VGR0   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30                  $ 1.8 pF, absorbs the charge of VGU

* lead level shifter and gate selector
XMLIN    LEADB  LEAD   VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMLIP    LEADB  LEAD   VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x for balanced edges
XMHN1    LHB    LEAD   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ overpowers XMHP1 from a 1.8 V gate
XMHN2    LH     LEADB  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ overpowers XMHP2 from a 1.8 V gate
XMHP1    LHB    LH     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=0.5    l=1    nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58     $ weak latch
XMHP2    LH     LHB    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=0.5    l=1    nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58     $ weak latch
XMSL     VGU    LHB    VGRL   VDC    sky130_fd_pr__pfet_g5v0d10v5  w=16     l=0.5  nf=2  ad=2.32    as=4.64    pd=16.58   ps=33.16    $ on while LEAD is high, low R against AC coupling
XMS0     VGU    LH     VGR0   VDC    sky130_fd_pr__pfet_g5v0d10v5  w=16     l=0.5  nf=2  ad=2.32    as=4.64    pd=16.58   ps=33.16    $ on while LEAD is low
XMGUX    VGU    ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ units off while disabled

* graded unit array, unit 0 hard-wired
XMRU0    RD0    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1.008  l=5    nf=1  ad=0.292   as=0.292   pd=2.596   ps=2.596    $ base
XMRS0    RD0    VSS    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ passes the full array level
XMRU1    RD1    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.5    l=9.73 nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58     $ equal steps in threshold
XMRS1    RD1    RB1    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ switch
XMRU2    RD2    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.5    l=6.76 nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58     $ equal steps in threshold
XMRS2    RD2    RB2    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ switch
XMRU3    RD3    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.5    l=4.48 nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58     $ equal steps in threshold
XMRS3    RD3    RB3    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ switch
XMRU4    RD4    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.5    l=2.78 nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58     $ equal steps in threshold
XMRS4    RD4    RB4    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ switch
XMRU5    RD5    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1.59   l=5    nf=1  ad=0.461   as=0.461   pd=3.76    ps=3.76     $ equal steps in threshold
XMRS5    RD5    RB5    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ switch
XMRU6    RD6    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=3.23   l=5    nf=1  ad=0.937   as=0.937   pd=7.04    ps=7.04     $ equal steps in threshold
XMRS6    RD6    RB6    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ switch
XMRU7    RD7    VGU    AC     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=8.25   l=5    nf=1  ad=2.392   as=2.392   pd=17.08   ps=17.08    $ equal steps in threshold
XMRS7    RD7    RB7    XAR    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=2      l=0.5  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ switch

* code inverters
XMRIN1   RB1    RC1    VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMRIP1   RB1    RC1    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x
XMRIN2   RB2    RC2    VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMRIP2   RB2    RC2    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x
XMRIN3   RB3    RC3    VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMRIP3   RB3    RC3    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x
XMRIN4   RB4    RC4    VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMRIP4   RB4    RC4    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x
XMRIN5   RB5    RC5    VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMRIP5   RB5    RC5    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x
XMRIN6   RB6    RC6    VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMRIP6   RB6    RC6    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x
XMRIN7   RB7    RC7    VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.42   l=0.15 nf=1  ad=0.122   as=0.122   pd=1.42    ps=1.42     $ minimum
XMRIP7   RB7    RC7    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ 2x

* array source, cascode and clamp
XMSRCR   XAR    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=30     l=2    nf=3  ad=2.9     as=5.8     pd=20.58   ps=41.16    $ 30 uA into the array node
XMCASR   XSR    VCPR   XAR    XAR    sky130_fd_pr__pfet_g5v0d10v5  w=10     l=1    nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58    $ body on source, cuts off when the units take all
XMLIMR   NFR    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=40     l=2    nf=2  ad=5.8     as=11.6    pd=40.58   ps=81.16    $ bounds the clamp at 40 uA
XMCLPR   NFR    VCL    XAR    XAR    sky130_fd_pr__nfet_g5v0d10v5  w=2      l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ clamps XAR after the node has been low

* summing node and gain stage
XMKAR    XSR    IBC    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5  w=5      l=2    nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58    $ keeps the diode alive, 5 uA
XMDIR    XSR    XSR    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2      l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ thick, the cascode well can pull the node below VSS
XMMIR    YR     XSR    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2      l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ mirror gain 1
XMLDR    YR     VBP    VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=6      l=1    nf=2  ad=0.87    as=1.74    pd=6.58    ps=13.16    $ 15 uA trip current
XMYXR    YR     ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1      l=0.5  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ output held low while disabled

* output buffer
XMIN1R   ZR     YR     VSS    VSS    sky130_fd_pr__nfet_01v8       w=0.84   l=0.15 nf=1  ad=0.244   as=0.244   pd=2.26    ps=2.26     $ small first stage
XMIP1R   ZR     YR     VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=1.68   l=0.15 nf=1  ad=0.487   as=0.487   pd=3.94    ps=3.94     $ 2x for balanced edges
XMIN2R   RISE   ZR     VSS    VSS    sky130_fd_pr__nfet_01v8       w=1.68   l=0.15 nf=1  ad=0.487   as=0.487   pd=3.94    ps=3.94     $ drives 25 fF of logic input and wire
XMIP2R   RISE   ZR     VDD18  VDD18  sky130_fd_pr__pfet_01v8       w=3.36   l=0.15 nf=1  ad=0.974   as=0.974   pd=7.3     ps=7.3      $ 2x for balanced edges

.ends comparator_pair
