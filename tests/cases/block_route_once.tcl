# The flow with the detailed router held to its first pass, so that a case
# whose violations no later pass can remove stops within seconds.
rename detailed_route detailed_route_whole
proc detailed_route {args} {
  detailed_route_whole {*}$args -droute_end_iter 1
}
source block/flow.tcl
