* ==============================================================================
* measure_tail.inc : largest departure of TAIL from its settled level
* ==============================================================================
* Included after the control block that runs the transient. Needs the vector
* tail_level and the control variables tail_from, tail_edge and tail_to (s):
* the settled level is the mean over tail_from to tail_edge, and the departure
* is read from tail_edge to tail_to. A measure that did not run leaves
* tail_excursion_mv at -1 and sets tail_failed.
.control
set tail_failed = 0
let tail_settled = -1e3
let tail_high = -1e3
let tail_low = 1e3
meas tran tail_settled avg tail_level from=$tail_from to=$tail_edge
meas tran tail_high max tail_level from=$tail_edge to=$tail_to
meas tran tail_low min tail_level from=$tail_edge to=$tail_to
let tail_rise = tail_high - tail_settled
let tail_fall = tail_settled - tail_low
let tail_excursion_mv = 1e3 * tail_rise
if tail_fall > tail_rise
  let tail_excursion_mv = 1e3 * tail_fall
end
if tail_settled < -1
  set tail_failed = 1
end
if tail_high < -1
  set tail_failed = 1
end
if tail_low > 1
  set tail_failed = 1
end
if $tail_failed > 0
  let tail_excursion_mv = -1
end
.endc
