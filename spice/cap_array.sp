* cap_array: feedback, gain trim and test capacitors of both sides
.subckt cap_array IN_S IN_D FB_S FB_D TP_S TP_D G0 G1 G2 GB0 GB1 GB2 RST VTAP VSS

* feedback, 4 units a side
XCFS1 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; 10 fF unit, ratios hold at the cap corners
XCFS2 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; same unit
XCFS3 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; same unit
XCFS4 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; same unit
XCFD1 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XCFD2 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XCFD3 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XCFD4 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S

* gain trim T-networks, side S
* A set bit joins the input half (unit and tap) to the unit on the feedback plate. A clear bit
* holds the feedback unit at VTAP, so it cannot float below VSS and open its switch. The taps
* sit near VTAP (VPRE_S, about 0.55 V), where plain NMOS switches conduct at every corner and
* stay off with a negative gate-source voltage.
* Gain falls as 1/Cf, so a fixed step in Cf gives smaller steps in gain at the higher codes.
* Each tap node also carries about 1.5 fF per unit to VSS in the drawn array (plate wiring and
* the switch junctions). The taps of 24, 10 and 4 units are not binary on paper; they were
* chosen against the steps measured at every code on the extracted array (gain steps bench),
* so that the largest step stays under 0.94% and the eight codes span 5.9%.
XA0S IN_S t0s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; input unit of bit 0
XT0S t0s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=24 mult=24 ; 24-unit tap, LSB of about 0.87%
XB0S u0s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; unit onto the feedback plate
XA1S IN_S t1s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; input unit of bit 1
XT1S t1s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10 ; 10-unit tap, twice the LSB
XB1S u1s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; unit onto the feedback plate
XA2S IN_S t2s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; input unit of bit 2
XT2S t2s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4 ; 4-unit tap, about four times the LSB
XB2S u2s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; unit onto the feedback plate
XK0S t0s G0 u0s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 1 kOhm against a 230 fF tap, gate at VDD
XK1S t1s G1 u1s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; same as bit 0
XK2S t2s G2 u2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; same as bit 0

* gain trim T-networks, side D
XA0D IN_D t0d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XT0D t0d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=24 mult=24 ; matches side S
XB0D u0d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XA1D IN_D t1d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XT1D t1d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10 ; matches side S
XB1D u1d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XA2D IN_D t2d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XT2D t2d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4 ; matches side S
XB2D u2d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XK0D t0d G0 u0d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches side S
XK1D t1d G1 u1d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches side S
XK2D t2d G2 u2d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches side S

* cross-coupled network
* A fixed T-network (two input units, 6-unit tap, one unit) from each input to the other
* side's feedback plate acts as negative feedback capacitance. It puts the untrimmed column
* between GAIN = 3 and 4. On the extracted array its tap node carries about 24 fF to VSS
* besides its units; one tap unit moves every code by about 0.4%.
XAXS IN_S xs sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2 ; two input units, so a tap unit is a finer step
XTXS xs VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=6 mult=6 ; tap tuned on the gain steps bench
XBXS xs FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; unit of the cross network
XAXD IN_D xd sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2 ; matches side S
XTXD xd VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=6 mult=6 ; matches side S
XBXD xd FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S

* tap reset and hold-down
XRT0S t0s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, taps settle in ns
XRT1S t1s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XRT2S t2s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XRXS xs RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XHU0S u0s GB0 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static
XHU1S u1s GB1 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static
XHU2S u2s GB2 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static
XRT0D t0d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XRT1D t1d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XRT2D t2d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XRXD xd RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XHU0D u0d GB0 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static
XHU1D u1d GB1 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static
XHU2D u2d GB2 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static

* test injection, Ctest_D idles
XCTS1 IN_S TP_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; 2 units, 20 fF x VDD per test read
XCTS2 IN_S TP_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; second unit
XCTD1 IN_D TP_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; twin keeps both inputs equal
XCTD2 IN_D TP_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; second unit
.ends cap_array
