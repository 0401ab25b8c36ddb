* StrongARM comparator with static PMOS preamp and SR latch
.subckt comparator clk inp inn dout test vdd vss

* preamp bias, about 5 uA, off outside test mode
* The 194 kOhm resistor is eight equal 0.35 um segments as drawn, each with its own contacts.
xrb1 pbias rb1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xrb8 rb7 bfoot vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=23.44
xbon bfoot test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xboff pbias test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84 ; tail fully off
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* preamp tail, 16 x bias, 4 um fingers
* Twice the first cut's current, so the preamp recovers from the latch's reset kick at ss
* before the next sample.
xt ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* input pair, W L = 10 um^2 each for 2.6 mV sigma
xinp ap inp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xinn an inn ptail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* diode loads with cross-coupled pair at 0.3 of their strength
xlap ap ap vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlan an an vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlxp ap an vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56
xlxn an ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56

* clock gated by test
* With test low clkb stays high, so in use the tail switch stays off, outp and outn stay in
* reset and no clock edge reaches the latch or the preamp. One NAND half is drawn beside each
* latch half, each with its own stack. The static test device sits at the vss end, so in test
* mode the middle node waits at vss and clkb falls through the clk device alone.
* The clk devices are lvt, so clkb starts to fall early in the clock's edge. With the test
* devices at twice their width, lvt too, the drawn clkb falls at slow in 75 ps from the
* clock's midpoint, 20 ps sooner than from a plain 16 um inverter.
xclknl clkb clk clkfootl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xtestnl clkfootl test vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xclknr clkb clk clkfootr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xtestnr clkfootr test vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* pull-up, the drawn clkb rises in 0.18 ns at slow, early in the 2 ns reset phase
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* In use this holds clkb at vdd against the clk devices' gate coupling, at 19.2 um to about
* 70 mV peak to peak at every corner, drawn.
xtestp clkb test vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=16 ad=2.784 as=3.132 pd=23.84 ps=26.82

* latch tail switch
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22

* latch input pair, the preamp swaps polarity
* At 12 um it took 519 ps at slow from 5 mV into the self-test's flip-flop, before any wiring,
* and 715 ps drawn at 28 um. 42 um regenerates faster against the drawn wiring, and the
* equaliser still clears ap and an at every decision.
xsp xp an tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88
xsn xn ap tail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88

* cross-coupled pair, lvt PMOS to start regenerating earlier on the 1.62 V rail at ss
xlpp outn outp xp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xlpn outp outn xn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xlnp outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlnn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* reset outputs only, xp and xn settle one threshold up
* The high output, its x node and the tail all drain through this device. At 2 um they are
* down early in the reset phase at ss with the drawn wiring, so the kick on ap and an dies
* before the next sample.
xrop outp clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xron outn clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* preamp equaliser
* Either latch output, once high, shorts ap to an until it is reset after clk falls, so the
* preamp starts each reset phase from zero and no longer carries the last bit into the next
* decision at ss. No extra clock phase is needed. Twice the first cut's width, to clear the
* drawn ap and an in time.
xeqp ap outp an vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
xeqn an outn ap vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96

* active-low set and reset, skewed to fall fast, lvt to switch early in the regeneration
* These and the output latch are twice the first cut, to drive the drawn lines.
xsip setb outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsipp setb outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xrin resetb outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrinp resetb outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* SR latch
* Each side is pulled up from its set or reset inverter and pulled down straight from the
* opposite latch output, one gate fewer than a NAND latch. The weak keeper holds the state
* while both outputs are reset.
xqp dout setb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xqn dout outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbp doutb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbn doutb outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xkqp dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84
xkqn dout doutb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84
xkbp doutb dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84
xkbn doutb dout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84
.ends
