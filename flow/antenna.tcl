# antenna repair after detailed routing, as the stock script does it, but with the
# router's own pin access: the diodes it inserts have no access points in the database
set routing_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set repair_iterations 1
if { [repair_antennas] } {
  detailed_route {*}$routing_args
}
while { [check_antennas] && $repair_iterations < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  repair_antennas
  detailed_route {*}$routing_args
  incr repair_iterations
}
