* cap_array
.subckt cap_array IN_S IN_D FB_S FB_D TP_S TP_D G0 G1 G2 GB0 GB1 GB2 RST VTAP VSS
XCFS1 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFS2 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFS3 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFS4 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD1 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD2 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD3 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD4 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA0S IN_S t0s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT0S t0s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=22 mult=22
XB0S u0s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA1S IN_S t1s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT1S t1s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XB1S u1s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA2S IN_S t2s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT2S t2s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB2S u2s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XK0S t0s G0 u0s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK1S t1s G1 u1s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK2S t2s G2 u2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA0D IN_D t0d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT0D t0d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=22 mult=22
XB0D u0d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA1D IN_D t1d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT1D t1d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XB1D u1d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA2D IN_D t2d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT2D t2d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB2D u2d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XK0D t0d G0 u0d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK1D t1d G1 u1d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK2D t2d G2 u2d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAXS IN_S xs sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTXS xs VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XBXS xs FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XAXD IN_D xd sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTXD xd VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XBXD xd FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XRT0S t0s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT1S t1s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT2S t2s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRXS xs RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU0S u0s GB0 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU1S u1s GB1 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU2S u2s GB2 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT0D t0d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT1D t1d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT2D t2d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRXD xd RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU0D u0d GB0 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU1D u1d GB1 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU2D u2d GB2 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCTS1 IN_S TP_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCTS2 IN_S TP_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCTD1 IN_D TP_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCTD2 IN_D TP_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends cap_array
