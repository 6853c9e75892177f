#!/usr/bin/env bash
# Model bench, delay half: the model's search delay (model/onalt_model.py, SEARCH DELAY) against the
# transistors' at the corner that signoff gives. Both delays run between the search bench's points:
# the missing cell's SLB (entry 2, bit 12, at the tile's row) rising through VDD/2, to MATCH2 falling
# through VDD/2 (benches/search_figures.inc).
# Block runs, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, one at a time:
#   benches/model/delay_blocks.sp  the boundary segment (extracted) with its single miss, BYP on, and
#                                  ml_sa's reference, on one ramped match line: I_pd, VGND, I_REF, the
#                                  trip; a copy of the segment with its SLBs ramped: I_ramp
#   benches/model/delay_line.sp    entry 2's match line (four extracted segments, the tile's wires,
#                                  ml_sa) on a hit by its 32 search lines, and the sense copy's own
#                                  line, each under a known current: C_ML and the line's lift dV_sl
#   benches/model/delay_sense.sp   ml_sa on the fitted C_ML, pulled by the miss, its search lines
#                                  loaded by the column's four segments: the sense delay and T_r
#   benches/search.sp, copied      the whole tile at the same corner: the transistors' delay
# benches/model_delay.py runs them and the fit, and prints delay_model_ns, delay_tr_ns,
# delay_error_pct, ipd_ua, vgnd_mv, iref_ua, trip_v, c_ml_ff, c_ml_metal_ff (the match line's
# metal: four extracted segments' wiring on ML, read from $SIGNOFF_NETLIST, and the tile's
# match-line wires), ml_seg_wire_ff (one segment's), t_sense_ns, t_ml_ns, t_edge_ns, t_ramp_ns,
# iramp_ua, dv_sl_mv, c_copy_ff, t_ml_copy_ns. Any failed simulation or missing figure exits
# non-zero.
set -euo pipefail
exec python3 benches/model_delay.py
