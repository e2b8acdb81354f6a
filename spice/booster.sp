* Gate booster for a bootstrapped NMOS switch
* Connect IN to the low-impedance side of the switch. Each edge draws up to about 40 fC from it.
.subckt booster IN GATE PHI PHIB VDD VSS

* bootstrap capacitor, charged to VDD while off
* The bottom plate (c1, metal3) goes on BOTTOM, which is driven, to keep its parasitic off TOP.
Xboot TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 295 fF at tt against about 20 fF of gate load (a 4/0.15 switch and the booster), so the switch keeps 0.91 VDD at cap low
Xbottom_reset BOTTOM PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, it has the whole off phase and draws little from IN at turn-off
Xtop_charge TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L 0.5 so its leakage at zero Vgs holds TOP through a 9.4 us on phase at ff_hot

* on path
Xtop_pass GATE CONTROL TOP TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, the gate rises over about 2 ns so the switch joins its two sides before the gate is fully up
Xinput_pass IN GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; wide to catch BOTTOM at IN early, which limits its dip below VSS at turn-on
Xkick CONTROL PHI BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so CONTROL falls only after the discharge path is off
Xcontrol_hold CONTROL GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds CONTROL at BOTTOM for any IN, weak so it yields at turn-off
Xcontrol_off CONTROL PHI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; overpowers control_hold at turn-off

* cascoded gate discharge
Xcascode GATE VDD MIDDLE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L 0.5 because it stands about 2.3 V drain to source while on
Xdischarge MIDDLE PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; gate low in under 1 ns through the cascode

* estimated wells and wire
Cwell TOP VSS 3f
Cwire GATE VSS 1f
.ends booster
