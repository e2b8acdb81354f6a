model cap_array: feedback capacitance at every gain code, test charge and input capacitance
* Inputs held at the auto-zero level, feedback plates stepped apart by the swing of a 20 fC read.
* Charge into each input, integrated over the step, gives the feedback capacitance the loop sees.

.param vin={vdd/2} vpre_s={vdd*5/16} vpre_d={vdd*11/16} swing=0.25

VVSS VSS 0 0
VIS IN_S 0 PWL(0 {vin} 19u {vin} 19.2u {vin+swing})
VID IN_D 0 {vin}
VTAP VTAP 0 {vpre_s}

* one row of 2 us a code: taps reset to 0.4 us, plates ramp apart from 1 us and back from 1.6 us.
* The 200 ns ramps keep the charge integral exact to 0.01%, where 2 ns edges left 1% of scatter.
VRST RST 0 PULSE(0 {vdd} 0 2n 2n 0.398u 2u)
VFS FB_S 0 PWL(0 {vpre_s} 1u {vpre_s} 1.2u {vpre_s+swing} 1.6u {vpre_s+swing} 1.8u {vpre_s} 3u {vpre_s} 3.2u {vpre_s+swing} 3.6u {vpre_s+swing} 3.8u {vpre_s} 5u {vpre_s} 5.2u {vpre_s+swing} 5.6u {vpre_s+swing} 5.8u {vpre_s} 7u {vpre_s} 7.2u {vpre_s+swing} 7.6u {vpre_s+swing} 7.8u {vpre_s} 9u
+ {vpre_s} 9.2u {vpre_s+swing} 9.6u {vpre_s+swing} 9.8u {vpre_s} 11u {vpre_s} 11.2u {vpre_s+swing} 11.6u {vpre_s+swing} 11.8u {vpre_s} 13u {vpre_s} 13.2u {vpre_s+swing} 13.6u {vpre_s+swing} 13.8u {vpre_s} 15u {vpre_s} 15.2u {vpre_s+swing} 15.6u {vpre_s+swing} 15.8u {vpre_s})
VFD FB_D 0 PWL(0 {vpre_d} 1u {vpre_d} 1.2u {vpre_d-swing} 1.6u {vpre_d-swing} 1.8u {vpre_d} 3u {vpre_d} 3.2u {vpre_d-swing} 3.6u {vpre_d-swing} 3.8u {vpre_d} 5u {vpre_d} 5.2u {vpre_d-swing} 5.6u {vpre_d-swing} 5.8u {vpre_d} 7u {vpre_d} 7.2u {vpre_d-swing} 7.6u {vpre_d-swing} 7.8u {vpre_d} 9u
+ {vpre_d} 9.2u {vpre_d-swing} 9.6u {vpre_d-swing} 9.8u {vpre_d} 11u {vpre_d} 11.2u {vpre_d-swing} 11.6u {vpre_d-swing} 11.8u {vpre_d} 13u {vpre_d} 13.2u {vpre_d-swing} 13.6u {vpre_d-swing} 13.8u {vpre_d} 15u {vpre_d} 15.2u {vpre_d-swing} 15.6u {vpre_d-swing} 15.8u {vpre_d})

* GAIN = row number, rows 0 to 7; the code changes at 0.2 us into a row, during the tap reset
VG0 G0 0 PULSE(0 {vdd} 2.2u 2n 2n 1.998u 4u)
VG1 G1 0 PULSE(0 {vdd} 4.2u 2n 2n 3.998u 8u)
VG2 G2 0 PULSE(0 {vdd} 8.2u 2n 2n 7.998u 16u)
BGB0 GB0 0 V = {vdd} - v(G0)
BGB1 GB1 0 V = {vdd} - v(G1)
BGB2 GB2 0 V = {vdd} - v(G2)

* row 8: the test plate falls from VDD to VSS at 17 us, row 9: the input rises by the swing at 19 us
VTS TP_S 0 PWL(0 {vdd} 17u {vdd} 17.2u 0)
VTD TP_D 0 {vdd}

XCAP IN_S IN_D FB_S FB_D TP_S TP_D G0 G1 G2 GB0 GB1 GB2 RST VTAP VSS cap_array

.control
set num_threads=1
save i(VIS) i(VID) v(TP_D)
tran 2n 20u

* each measure starts from a value that no charge can have, because a failed one keeps the old
let swing = 0.25
let supply = -1e30
meas tran supply find v(TP_D) at=1u
let code = 0
while code < 8
  let start = code * 2u + 0.9u
  let stop = code * 2u + 1.5u
  let qs = 1e30
  let qd = 1e30
  meas tran qs integ i(VIS) from=$&start to=$&stop
  meas tran qd integ i(VID) from=$&start to=$&stop
  if qs > 1e29 or qd > 1e29
    echo "model cap_array: charge at code $&code not measured"
    quit 1
  end
    let cf = (qs - qd) / (2 * swing)
  echo "cf_$&code = $&cf"
  let code = code + 1
end
let qt = 1e30
let qi = 1e30
meas tran qt integ i(VIS) from=16.9u to=17.8u
meas tran qi integ i(VIS) from=18.9u to=19.8u
if qt > 1e29 or qi > 1e29 or supply < 0
  echo "model cap_array: test or input charge not measured"
  quit 1
end
let ctest = -qt / supply
let cin = -qi / swing
echo "ctest = $&ctest"
echo "cin = $&cin"
.endc
.end
