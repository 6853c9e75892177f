Known answers for the segment bench's figures (benches/segment_figures.inc), without the segment
* Each node that the figures read is a source on the bench's node name, so that leaving a source out
* leaves no such node; STB and the data word line are the bench's own stimulus at VDD = 1.8 V.
* Known answers (tests/test_segment_figures.py):
*   STB falls through VDD/2 at 46.05, 62.05, 114.05, 130.05, 182.05 and 198.05 ns; MATCH sampled
*   100 ps before reads 1 0 1 0 0 1: it rises through VDD/2 at 182.0 ns, after search 5's sample and
*   before its STB fall (1 error); MATCH dips across VDD/2 at 116 to 117 ns, between search 3's STB
*   fall and search 4's STB rise (2 errors), and falls at 203 ns, after the last STB fall (1 error):
*   errors = 4;
*   VDDD: 1.70 V at the first data word-line rise (30.05 ns), 1.66 V at the second (98.05 ns), 1.70 V
*   at search 3's sample (113.95 ns), 1.8 V at the other care samples: vddd_wake_v = 1.7,
*   vddd_care_min_v = 1.66; 1.75 V at search 6's sample: vddd_x_v = 1.75, vddd_x_dev_mv = -50;
*   VGND: 1.75 mV at 53.5 ns (0.5 to 2.5 mV from 41 to 61 ns), -34.5 mV at 105.5 ns (-40 to -30 mV
*   from 100 to 110 ns), -25 mV at 121.5 ns (-30 to -20 mV from 121 to 122 ns), and from 0.2 mV at
*   123.9 ns 20 mV/ns, so 2.6 mV at 124.02 ns, 100 ps before SLB4 reaches 10 % of VDD:
*   vgnd_care_idle_mv = 1.75, vgnd_idle_mv = -34.5, vgnd_idle4_mv = -25, vgnd_pre_mv = 2.6;
*   search 2: SLB0 at VDD/2 at 56.2 ns, ML at 56.5 ns, MATCH at 56.8 ns: ml_fall_ns_care = 0.3,
*   delay_ns_care = 0.6; search 4: SLB4 at 124.2 ns, ML at 124.7 ns, MATCH at 125.2 ns:
*   ml_fall_ns_bnd = 0.5, delay_ns_bnd = 1.0 (SLB4 also rises in searches 1 and 2, before 122 ns).
VDD vdd 0 1.8
VSTB stb 0 PWL(0 0 40n 0 40.1n 1.8 46n 1.8 46.1n 0 56n 0 56.1n 1.8 62n 1.8 62.1n 0 108n 0 108.1n 1.8 114n 1.8 114.1n 0 124n 0 124.1n 1.8 130n 1.8 130.1n 0 176n 0 176.1n 1.8 182n 1.8 182.1n 0 192n 0 192.1n 1.8 198n 1.8 198.1n 0)
VDWL dwl 0 PWL(0 0 30n 0 30.1n 1.8 34n 1.8 34.1n 0 98n 0 98.1n 1.8 102n 1.8 102.1n 0 166n 0 166.1n 1.8 170n 1.8 170.1n 0)
VMATCH match 0 PWL(0 0 41.0n 0 41.2n 1.8 56.7n 1.8 56.9n 0 109.0n 0 109.2n 1.8 116.0n 1.8 116.2n 0 117.0n 0 117.2n 1.8 125.1n 1.8 125.3n 0 181.95n 0 182.05n 1.8 203.0n 1.8 203.2n 0)
VML ml 0 PWL(0 1.8 56.4n 1.8 56.6n 0 66.0n 0 66.2n 1.8 124.6n 1.8 124.8n 0 134.0n 0 134.2n 1.8)
VSLB0 slb0 0 PWL(0 0 56.1n 0 56.3n 1.8 64.0n 1.8 64.1n 0 176.1n 0 176.3n 1.8 184.0n 1.8 184.1n 0)
VSLB4 slb4 0 PWL(0 0 40.1n 0 40.3n 1.8 48.0n 1.8 48.1n 0 56.1n 0 56.3n 1.8 64.0n 1.8 64.1n 0 124.1n 0 124.3n 1.8 132.0n 1.8 132.1n 0)
VVDDD xdut.vddd 0 PWL(0 0.1 4n 0.1 20n 1.6 30.05n 1.7 40n 1.8 90n 1.8 96n 1.66 100n 1.66 104n 1.8 110n 1.8 112n 1.70 116n 1.70 118n 1.8 150n 1.8 190n 1.75 208n 1.75)
VVGND xdut.vgnd 0 PWL(0 0 40n 0 41n 0.0005 61n 0.0025 70n 0 72n -0.04 100n -0.04 110n -0.03 121n -0.03 122n -0.02 123n 0.0002 123.9n 0.0002 124.4n 0.0102 126n 0.0102 134n 0 135n -0.02 208n -0.02)
.control
set num_threads=1
tran 10p 208n
* the known answers' timing: write 2 starts at 70 ns, searches 1 to 4 at 38, 54, 106 and 122 ns
set seg_w2 = "70n"
set seg_s1 = "38n"
set seg_s2 = "54n"
set seg_s3 = "106n"
set seg_s4 = "122n"
.include ../../benches/segment_figures.inc
.endc
.end
