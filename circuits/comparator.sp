* StrongARM comparator with static PMOS preamp and NAND SR latch
.subckt comparator clk inp inn dout vdd vss

* preamp bias, about 5 uA
xrb pbias vss vss sky130_fd_pr__res_high_po w=0.5 l=290
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp tail, 16 x bias
* Twice the first cut's current, so the preamp recovers from the latch's reset kick at ss
* before the next sample.
xt1 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt8 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt9 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt10 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt11 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt12 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt13 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt14 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt15 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt16 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, W L = 10 um^2 each for 2.6 mV sigma
xinp ap inp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.63 as=4.35 pd=24.4 ps=29.2
xinn an inn ptail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.63 as=4.35 pd=24.4 ps=29.2

* diode loads with cross-coupled pair at 0.3 of their strength
xlap ap ap vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlan an an vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlxp ap an vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xlxn an ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* clock inversion
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=6.6 ps=8.6

* latch tail switch
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=3.48 pd=19.5 ps=23.4

* latch input pair, the preamp swaps polarity
xsp xp an tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=2.2 as=2.6 pd=14.9 ps=17.8
xsn xn ap tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=2.2 as=2.6 pd=14.9 ps=17.8

* cross-coupled pair
xlpp outn outp xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=6.6 ps=8.6
xlpn outp outn xn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=6.6 ps=8.6
xlnp outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.65 as=0.87 pd=5.4 ps=6.6
xlnn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.65 as=0.87 pd=5.4 ps=6.6

* reset outputs only, xp and xn settle one threshold up
xrop outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xron outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* active-low set and reset
xsip setb outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsipp setb outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin resetb outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinp resetb outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND SR latch
xq1p dout setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2p dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1n dout setb q1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2n q1 doutb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p doutb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p doutb dout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n doutb resetb b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n b1 dout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
