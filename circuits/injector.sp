* 4-bit test-current injector, cascoded NMOS sinks with steering pairs
.subckt injector iref bit3 bit2 bit1 bit0 code3 code2 code1 code0 in rin test vdd vss

* reference, low-voltage cascode, 2 um fingers everywhere
xmr0 rs iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmc0 iref vcas rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* power-down outside test mode
* Pulling iref to ground turns every sink, the cascode bias and the dump loop off.
xtestp testn test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestn testn test vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff iref testn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias, 5 uA
xmb pb iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sets the sink drains near 0.25 V
xmcb vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Steering switches are only as wide as a 0.1 V drop at ss allows, because their channel
* charge lands on in at every bit edge.

* bit 0, 1 unit
xis0u0 im0u0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic0u0 id0 vcas im0u0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xion0 in bit0 id0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff0 dump bit0n id0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiip0 bit0n bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiin0 bit0n bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 units
xis1u0 im1u0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic1u0 id1 vcas im1u0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis1u1 im1u1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic1u1 id1 vcas im1u1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xion1 in bit1 id1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xioff1 dump bit1n id1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiip1 bit1n bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiin1 bit1n bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, 4 units
xis2u0 im2u0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic2u0 id2 vcas im2u0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis2u1 im2u1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic2u1 id2 vcas im2u1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis2u2 im2u2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic2u2 id2 vcas im2u2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis2u3 im2u3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic2u3 id2 vcas im2u3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xion2 in bit2 id2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xioff2 dump bit2n id2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiip2 bit2n bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiin2 bit2n bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, 8 units
xis3u0 im3u0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u0 id3 vcas im3u0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis3u1 im3u1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u1 id3 vcas im3u1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis3u2 im3u2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u2 id3 vcas im3u2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis3u3 im3u3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u3 id3 vcas im3u3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis3u4 im3u4 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u4 id3 vcas im3u4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis3u5 im3u5 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u5 id3 vcas im3u5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis3u6 im3u6 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u6 id3 vcas im3u6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xis3u7 im3u7 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xic3u7 id3 vcas im3u7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xion3 in bit3 id3 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xioff3 dump bit3n id3 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiip3 bit3n bit3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiin3 bit3n bit3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump node for the main bits
* The off current goes to dump, which is held at the level of in, so the common node of a
* steering pair no longer swings by 0.7 V and dumps its charge into the TIA input at every
* rising bit. An OTA sets the level and a native follower carries the bit steps.
xdt dump_tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdpa dump_mirror in dump_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpb dump_gate dump dump_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdma dump_mirror dump_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmb dump_gate dump_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the level loop
* The follower's gate moves by about 50 mV at every bit, and the 10 uA OTA must bring dump
* back to in within one bit (4 ns), so this cap is small.
xdc dump_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* native device, so the gate stays inside the OTA's output range at ss and 0 C
xdf vdd dump_gate dump vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=4 ad=3.63 as=4.35 pd=24.4 ps=29.2
* 20 uA keeps the follower on when every bit is steered to in
xds0 dm0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xds1 dm1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xds2 dm2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xds3 dm3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdsc0 dump vcas dm0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdsc1 dump vcas dm1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdsc2 dump vcas dm2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdsc3 dump vcas dm3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* half-weight copy for the replica, 2.5 uA units

* code 0, 1 unit
xrs0u0 rm0u0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc0u0 rd0 vcas rm0u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xron0 rin code0 rd0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xroff0 vdd code0n rd0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrip0 code0n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin0 code0n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code 1, 2 units
xrs1u0 rm1u0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc1u0 rd1 vcas rm1u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1u1 rm1u1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc1u1 rd1 vcas rm1u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xron1 rin code1 rd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xroff1 vdd code1n rd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrip1 code1n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin1 code1n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code 2, 4 units
xrs2u0 rm2u0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2u0 rd2 vcas rm2u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2u1 rm2u1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2u1 rd2 vcas rm2u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2u2 rm2u2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2u2 rd2 vcas rm2u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2u3 rm2u3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2u3 rd2 vcas rm2u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xron2 rin code2 rd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroff2 vdd code2n rd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrip2 code2n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin2 code2n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code 3, 8 units
xrs3u0 rm3u0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u0 rd3 vcas rm3u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3u1 rm3u1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u1 rd3 vcas rm3u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3u2 rm3u2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u2 rd3 vcas rm3u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3u3 rm3u3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u3 rd3 vcas rm3u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3u4 rm3u4 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u4 rd3 vcas rm3u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3u5 rm3u5 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u5 rd3 vcas rm3u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3u6 rm3u6 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u6 rd3 vcas rm3u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3u7 rm3u7 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3u7 rd3 vcas rm3u7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xron3 rin code3 rd3 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xroff3 vdd code3n rd3 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrip3 code3n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin3 code3n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
