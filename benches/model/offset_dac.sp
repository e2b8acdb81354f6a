model offset_dac: charge of each bit on each side, and the input capacitance
* Inputs held at the auto-zero level. Each row resets both bridges to VDD, then steps some plates
* from VDD to VSS. The charge taken from each input, per volt of VDD, has the sign of light.

.param vin={vdd/2}

VVSS VSS 0 0
VVDD VDD 0 {vdd}
VIS IN_S 0 PWL(0 {vin} 27u {vin} 27.2u {vin+0.25})
VID IN_D 0 {vin}

* Rows of 2 us: bridges reset to 0.4 us, plates ramp down from 1 us and back up from 1.6 us.
* Row 0 steps nothing, rows 1 to 5 one bit of side S each (1, 2, 4, 8, 16 units), rows 6 to 10
* the same of side D, rows 11 and 12 all of one side, row 13 the input. The sides step apart,
* as they do in a read (side D takes 31 - OFS), so that the coupling between their bridges in the
* drawn array shows as charge on the other input.
VBR BRIDGEB 0 PULSE(0 {vdd} 0.4u 2n 2n 1.598u 2u)
VS0 PS0 0 PWL(0 {vdd} 3u {vdd} 3.2u 0 3.6u 0 3.8u {vdd} 23u {vdd} 23.2u 0 23.6u 0 23.8u {vdd})
VS1 PS1 0 PWL(0 {vdd} 5u {vdd} 5.2u 0 5.6u 0 5.8u {vdd} 23u {vdd} 23.2u 0 23.6u 0 23.8u {vdd})
VS2 PS2 0 PWL(0 {vdd} 7u {vdd} 7.2u 0 7.6u 0 7.8u {vdd} 23u {vdd} 23.2u 0 23.6u 0 23.8u {vdd})
VS3 PS3 0 PWL(0 {vdd} 9u {vdd} 9.2u 0 9.6u 0 9.8u {vdd} 23u {vdd} 23.2u 0 23.6u 0 23.8u {vdd})
VS4 PS4 0 PWL(0 {vdd} 11u {vdd} 11.2u 0 11.6u 0 11.8u {vdd} 23u {vdd} 23.2u 0 23.6u 0 23.8u {vdd})
VD0 PD0 0 PWL(0 {vdd} 13u {vdd} 13.2u 0 13.6u 0 13.8u {vdd} 25u {vdd} 25.2u 0 25.6u 0 25.8u {vdd})
VD1 PD1 0 PWL(0 {vdd} 15u {vdd} 15.2u 0 15.6u 0 15.8u {vdd} 25u {vdd} 25.2u 0 25.6u 0 25.8u {vdd})
VD2 PD2 0 PWL(0 {vdd} 17u {vdd} 17.2u 0 17.6u 0 17.8u {vdd} 25u {vdd} 25.2u 0 25.6u 0 25.8u {vdd})
VD3 PD3 0 PWL(0 {vdd} 19u {vdd} 19.2u 0 19.6u 0 19.8u {vdd} 25u {vdd} 25.2u 0 25.6u 0 25.8u {vdd})
VD4 PD4 0 PWL(0 {vdd} 21u {vdd} 21.2u 0 21.6u 0 21.8u {vdd} 25u {vdd} 25.2u 0 25.6u 0 25.8u {vdd})

XDAC IN_S IN_D PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 BRIDGEB VDD VSS offset_dac

.control
set num_threads=1
save i(VIS) i(VID) v(VDD)
tran 2n 28u

* each measure starts from a value that no charge can have, because a failed one keeps the old
let supply = -1e30
meas tran supply find v(VDD) at=1u
let row = 0
while row < 13
  let start = row * 2u + 0.9u
  let stop = row * 2u + 1.5u
  let qs = 1e30
  let qd = 1e30
  meas tran qs integ i(VIS) from=$&start to=$&stop
  meas tran qd integ i(VID) from=$&start to=$&stop
  if qs > 1e29 or qd > 1e29 or supply < 0
    echo "model offset_dac: charge of row $&row not measured"
    quit 1
  end
  let cs = -qs / supply
  let cd = -qd / supply
  echo "row_s_$&row = $&cs"
  echo "row_d_$&row = $&cd"
  let row = row + 1
end
let qi = 1e30
meas tran qi integ i(VIS) from=26.9u to=27.8u
if qi > 1e29
  echo "model offset_dac: input charge not measured"
  quit 1
end
let cin = -qi / 0.25
echo "cin = $&cin"
.endc
.end
