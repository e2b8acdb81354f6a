model ota: open-loop gain over the output range, input and output capacitance, transconductance
* Two copies of the OTA on one bias. The first sits in a DC loop that holds each output a set
* step from its own input, so that a sweep of the step walks the differential output over the
* range of a read while the input difference, output over gain, is read off. The second has its
* outputs held at VCM in .ac, with its inputs driven differentially for their capacitance and the
* transconductance, then with one output driven for its capacitance.

.include benches/fixtures/ibias.sp

.param vcm={vdd/2}

VVSS VSS 0 0
VVDD VDD 0 {vdd}
XIB IBIAS VDD VSS ibias_source
XBIAS IBIAS VBP VBPC VBNC VBN VBT VDD VSS bias

* gain copy
* The common-mode servo stands in for the switched-capacitor CMFB, whose control node has no
* DC path; it only sets the outputs' common mode to VCM and plays no part in the differential gain.
XGAIN INS IND OUTS OUTD VCG VBP VBPC VBNC VBN VBT VDD VSS ota
VSTS OUTS INS 0
VSTD IND OUTD 0
ECMG VCG VSS VOL='0.7 + 20 * ((V(OUTS) + V(OUTD)) / 2 - {vcm})'

* capacitance copy, common-mode control from the gain copy's servo
XCAP CINS CIND COS COD VCG VBP VBPC VBNC VBN VBT VDD VSS ota
VCOS COS VSS {vcm}
VCOD COD VSS {vcm}
VCIS CINS VSS DC {vcm} AC 0.5
VCID CIND VSS DC {vcm} AC -0.5

.control
set num_threads=1
option vntol=1e-10 abstol=1e-15

* differential output at the reset level (VPRE, -0.66 V), mid-scale and full scale (+0.34 V)
let vod = vector(3)
let vid = vector(3)
let k = 0
while k < 3
  let half = -0.33 + 0.25 * k
  alter VSTS dc = $&half
  alter VSTD dc = $&half
  op
  let vod[k] = v(OUTS) - v(OUTD)
  let vid[k] = v(INS) - v(IND)
  let k = k + 1
end
let a0 = (vod[0] - vod[2]) / (vid[2] - vid[0])
let a0_low = (vod[0] - vod[1]) / (vid[1] - vid[0])
let a0_high = (vod[1] - vod[2]) / (vid[2] - vid[1])
let a0_db = 20 * log10(a0)
echo "a0 = $&a0"
echo "a0_db = $&a0_db"
echo "a0_low = $&a0_low"
echo "a0_high = $&a0_high"

* Input capacitance of one side in the differential mode, and the transconductance of the
* half circuit into a held output, at 100 kHz
ac lin 1 100k 100k
let cin = abs(imag(i(VCIS))) / (2 * pi * 100e3 * 0.5)
let gm = abs(real(i(VCOS))) / 0.5
echo "cin = $&cin"
echo "gm = $&gm"

* output capacitance with the inputs held
alter VCIS ac = 0
alter VCID ac = 0
alter VCOS ac = 1
ac lin 1 100k 100k
let cout = abs(imag(i(VCOS))) / (2 * pi * 100e3)
echo "cout = $&cout"
.endc
.end
