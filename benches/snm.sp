ONALT snm bench: the mask cell's two VTCs in hold, forced in turn through its M and MB ports
* One tcam_cell in hold as in standby: MWL = DWL = 0, bit lines and search lines low, ML at VDD,
* VDDD at VDD, VGND on ground. Each port has a forcing source behind a resistor that alterparam
* sets to 1 ohm (forcing) or 1e14 ohm (open), so both sweeps run on the same cell, with the same
* mismatch draw:
*  VTC 1: MB forced from 0 to VDD, M read (the inverter XMPU1, XMPD1); written to snm_vtc1.txt.
*  VTC 2: M forced from 0 to VDD, MB read (the inverter XMPU2, XMPD2); written to snm_vtc2.txt.
* Each file has a header line and the columns sweep, input node, output node, in volts, 1 mV apart.
* benches/snm_post.py reads both and prints hold_snm_mv, the smaller lobe's largest square.
.param rm=1e14 rmb=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vv = v(vdd)
set vvs = "$&vv"
dc vfmb 0 $vvs 1m
wrdata snm_vtc1.txt v(mb) v(m)
alterparam rm=1
alterparam rmb=1e14
reset
dc vfm 0 $vvs 1m
wrdata snm_vtc2.txt v(m) v(mb)
echo "snm: VTCs written for VDD = $vvs"
.endc
VDD vdd 0 {vdd}
XC 0 0 0 0 0 0 vdd 0 vdd vdd 0 m mb d db tcam_cell
VFM fm 0 0
RFM fm m {rm}
VFMB fmb 0 0
RFMB fmb mb {rmb}
.end
