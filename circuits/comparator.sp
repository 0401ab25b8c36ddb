* StrongARM comparator with static PMOS preamp and SR latch
.subckt comparator clk inp inn dout test vdd vss

* preamp bias, about 5 uA, off outside test mode
xrb pbias bfoot vss sky130_fd_pr__res_high_po w=0.5 l=290
xbon bfoot test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboff pbias test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; tail fully off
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
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=6.6 ps=8.6
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.74 pd=10.9 ps=13.3

* latch tail switch
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=4.35 as=5.22 pd=29.2 ps=35.0

* latch input pair, the preamp swaps polarity
* Kept at 12 um. A wider pair decides faster but loads ap and an, and at ss the preamp then
* cannot slew back from a long run of equal bits before the next edge (errors in prbs at slow).
xsp xp an tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=2.2 as=2.6 pd=14.9 ps=17.8
xsn xn ap tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=2.2 as=2.6 pd=14.9 ps=17.8

* cross-coupled pair, lvt PMOS to start regenerating earlier on the 1.62 V rail at ss
xlpp outn outp xp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xlpn outp outn xn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xlnp outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.65 as=0.87 pd=5.4 ps=6.6
xlnn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.65 as=0.87 pd=5.4 ps=6.6

* reset outputs only, xp and xn settle one threshold up
* The high output, its x node and the tail all drain through this device. At 1 um they are
* down within about 0.35 ns at ss, so the kick on ap and an dies early in the reset phase.
xrop outp clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron outn clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp equaliser
* Either latch output, once high, shorts ap to an until it is reset after clk falls, so the
* preamp starts each reset phase from zero and no longer carries the last bit into the next
* decision at ss. No extra clock phase is needed.
xeqp ap outp an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeqn an outn ap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* active-low set and reset, skewed to fall fast
xsip setb outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsipp setb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin resetb outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrinp resetb outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch
* Each side is pulled up from its set or reset inverter and pulled down straight from the
* opposite latch output, one gate fewer than a NAND latch. The weak keeper holds the state
* while both outputs are reset.
xqp dout setb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqn dout outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp doutb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbn doutb outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkqp dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkqn dout doutb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbp doutb dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbn doutb dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
