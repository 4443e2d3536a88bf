clock bench
* ----------------------------------------------------------------------------
* clock.sp    carrier clock duty, edge count and delay
* ----------------------------------------------------------------------------

.include ../netlist/clock_squarer.spice

.param freq   = 13.56meg
.param period = {1 / freq}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

VSUP    SUP    0      1.8
RSUP    SUP    VDD18  2

* ----------------------------------------------------------------------------
* Switch nodes
* ----------------------------------------------------------------------------

* Antiphase sines from -0.75 V (a node on its drain junction) to VDC + 0.5 V
VAC1    S1     0      SIN({(vdd - 0.25) / 2} {(vdd + 1.25) / 2} {freq} 0 0 0)
VAC2    S2     0      SIN({(vdd - 0.25) / 2} {(vdd + 1.25) / 2} {freq} 0 0 180)

* Ringing of 0.3 V at 500 MHz is added to each node just after it falls
* through 0.3 V, where a switch edge would put it.
VRING1  S1     R1     PWL(0 0  44.1n 0  44.6n 0.3  45.1n 0  45.6n -0.3  46.1n 0
+                         46.6n 0.2  47.1n 0  47.6n -0.2  48.1n 0  73.746n 0) r=0
VRING2  S2     R2     PWL(0 0  7.2n 0  7.7n 0.3  8.2n 0  8.7n -0.3  9.2n 0
+                         9.7n 0.2  10.2n 0  10.7n -0.2  11.2n 0  73.746n 0) r=0
RAC1    R1     AC1    5
RAC2    R2     AC2    5

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

XDUT    AC1 AC2 VDD18 0 CLK PH1 PH2 clock_squarer

* bridge input 10 fF, drive_logic inputs 5 fF, wire 20 fF each (estimate)
CCLK    CLK    0      30f
CPH1    PH1    0      25f
CPH2    PH2    0      25f

* ----------------------------------------------------------------------------
* Measures over ten carrier cycles from cycle 3
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.05n 1000n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata nodes.txt all
let tbegin = 3 * 73.746e-9
let tend = 13 * 73.746e-9
meas tran clkmean avg v(CLK) from=$&tbegin to=$&tend
meas tran tcross when v(AC1)=v(AC2) rise=1 from=$&tbegin
meas tran tclk when v(CLK)=0.9 rise=1 from=$&tcross
meas tran isup avg i(VSUP) from=$&tbegin to=$&tend
let duty_pct = clkmean / 1.8 * 100
let clk_delay_ns = (tclk - tcross) * 1e9
let idd_ua = -isup * 1e6
print duty_pct
print clk_delay_ns
print idd_ua

* rising edges counted on a 50 ps grid
linearize v(CLK) v(PH1) v(PH2)
let tbegin = 3 * 73.746e-9
let tend = 13 * 73.746e-9
let last = length(time) - 1
let before = last - 1
let inside = (time[1,$&last] ge tbegin) and (time[1,$&last] lt tend)
let clkhigh = v(CLK) gt 0.9
let ph1high = v(PH1) gt 0.9
let ph2high = v(PH2) gt 0.9
let clkstep = clkhigh[1,$&last] - clkhigh[0,$&before]
let ph1step = ph1high[1,$&last] - ph1high[0,$&before]
let ph2step = ph2high[1,$&last] - ph2high[0,$&before]
let clk_edges = mean((clkstep gt 0) * inside) * last
let ph1_edges = mean((ph1step gt 0) * inside) * last
let ph2_edges = mean((ph2step gt 0) * inside) * last
print clk_edges
print ph1_edges
print ph2_edges
.endc

.end
