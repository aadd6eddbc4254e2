# The flow with net A's wiring taken out after detailed routing, as a router
# that leaves a net open would.
rename detailed_route detailed_route_whole
proc detailed_route {args} {
  detailed_route_whole {*}$args
  odb::dbWire_destroy [[[ord::get_db_block] findNet A] getWire]
}
source block/flow.tcl
