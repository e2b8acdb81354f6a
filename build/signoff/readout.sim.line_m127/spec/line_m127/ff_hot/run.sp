* run at ff, 1.89 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.89
.include cells.spice
.param shift=0 below=0 selected=0 step=0
.param vline={vdd/2+shift} vdark={max(0, vdd/2+shift-below)} vgate={selected*vdd}
.subckt row_one LINE DARK GATE VSS
Xselect LINE GATE DARK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt row_two LINE DARK GATE VSS
Xa LINE DARK GATE VSS row_one
Xb LINE DARK GATE VSS row_one
.ends
.subckt row_four LINE DARK GATE VSS
Xa LINE DARK GATE VSS row_two
Xb LINE DARK GATE VSS row_two
.ends
.subckt row_eight LINE DARK GATE VSS
Xa LINE DARK GATE VSS row_four
Xb LINE DARK GATE VSS row_four
.ends
.subckt row_sixteen LINE DARK GATE VSS
Xa LINE DARK GATE VSS row_eight
Xb LINE DARK GATE VSS row_eight
.ends
.subckt row_thirtytwo LINE DARK GATE VSS
Xa LINE DARK GATE VSS row_sixteen
Xb LINE DARK GATE VSS row_sixteen
.ends
.subckt row_sixtyfour LINE DARK GATE VSS
Xa LINE DARK GATE VSS row_thirtytwo
Xb LINE DARK GATE VSS row_thirtytwo
.ends
Vdd vdd 0 {vdd}
Vgate gate 0 {vgate}
Vdark dark 0 {vdark}
Vmultiplied line_m 0 PWL(0 {vline} 100n {vline} 200n {vline+0.8*step} 1 {vline+0.8*step})
Xmultiplied line_m gate dark 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127
Vseparate line_s 0 PWL(0 {vline} 100n {vline} 200n {vline+0.8*step} 1 {vline+0.8*step})
X64 line_s dark gate 0 row_sixtyfour
X32 line_s dark gate 0 row_thirtytwo
X16 line_s dark gate 0 row_sixteen
X8 line_s dark gate 0 row_eight
X4 line_s dark gate 0 row_four
X2 line_s dark gate 0 row_two
X1 line_s dark gate 0 row_one
Vmult line_k 0 {vline}
Xmult line_k gate dark 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=127
Vsingle line_1 0 {vline}
Xsingle line_1 gate dark 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
save i(vmultiplied) i(vseparate) i(vmult) i(vsingle)
alterparam shift = -0.4
alterparam step = 1
reset
tran 0.1n 400n
meas tran charge_m integ i(vmultiplied) from=0 to=400n
meas tran charge_s integ i(vseparate) from=0 to=400n
let charge_multiplied_fc = -1e15*charge_m
let charge_separate_fc = -1e15*charge_s
echo "charge_multiplied_fc = $&charge_multiplied_fc"
echo "charge_separate_fc = $&charge_separate_fc"
alterparam step = 0
destroy all
option reltol=1e-6 abstol=1e-16
set shifts = ( -0.4 -0.4 0 0 0.4 0.4 )
set belows = ( 0 0.8 0 0.8 0 0.8 )
set cases = ( low_level low_below mid_level mid_below high_level high_below )
foreach i 1 2 3 4 5 6
alterparam shift = $shifts[$i]
alterparam below = $belows[$i]
set case = $cases[$i]
reset
op
let leak_m = -1e12*i(vmultiplied)
let leak_s = -1e12*i(vseparate)
echo "leak_multiplied_pa_$case = $&leak_m"
echo "leak_separate_pa_$case = $&leak_s"
destroy all
end
alterparam shift = 0
alterparam below = 0.1
alterparam selected = 1
reset
op
let on_m = -1e6*i(vmultiplied)
let on_s = -1e6*i(vseparate)
let on_k = -1e6*i(vmult)
let on_1 = -1e6*i(vsingle)
echo "on_multiplied_ua = $&on_m"
echo "on_separate_ua = $&on_s"
echo "on_mult_ua = $&on_k"
echo "on_single_ua = $&on_1"
.endc
.param vdd=1.89
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
