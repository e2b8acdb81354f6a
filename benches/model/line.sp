model line: capacitance of a column line with its row selected
* The photodiode is reset to the line level through the selected row, so the read sees it too.

.include benches/fixtures/line.sp

.param vin={vdd/2}

VVSS VSS 0 0
VROW ROW 0 {vdd}
VLINE LINE 0 DC {vin} AC 1
XLINE LINE ROW PD VSS pixel_line

.control
set num_threads=1
ac lin 1 100k 100k
let cline = abs(imag(i(VLINE))) / (2 * pi * 100e3)
echo "cline = $&cline"
.endc
.end
