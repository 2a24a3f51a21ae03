# ---------------------------------------------------------------------------
# test_routes.tcl    tests of the soar_core route check
# ---------------------------------------------------------------------------

source [file join $harness::root scripts routes.tcl]

proc route_case {name} {
    return [routes::table [file join $harness::root tests cases routes_$name.tcl]]
}

# squares counted by hand
harness::near routes_known_squares {dict get [routes::lengths [route_case known]] l1p_1} 40.0 1e-9
harness::near routes_known_spread  {dict get [routes::check [route_case known]] l1} 0.0 1e-9

# a layer pair counts as one route
harness::near  routes_pair_squares   {dict get [routes::lengths [route_case pair]] l1p_1} 40.0 1e-9
harness::fails routes_layers         {routes::check [route_case layers]}

# 1.5 % passes, 3 % fails in both orders
harness::near  routes_close          {dict get [routes::check [route_case close]] l1} 0.015 1e-9
harness::fails routes_unequal        {routes::check [route_case unequal]}
harness::fails routes_unequal_swap   {routes::check [route_case unequal_swapped]}
harness::fails routes_taps_unequal   {routes::check [route_case taps_unequal]}

# garbled point lists
harness::fails routes_odd            {routes::check [route_case odd]}
harness::fails routes_word           {routes::check [route_case word]}
harness::fails routes_diagonal       {routes::check [route_case diagonal]}
harness::fails routes_width          {routes::squares {0 0 0 10} 0}
harness::fails routes_empty          {routes::check {}}

# the core's own routes, every slice present
set core [routes::table [file join $harness::root layout routes.tcl]]
set names {}
foreach net {l1p l1n tapp tapn} {
    for {set k 1} {$k <= 7} {incr k} { lappend names ${net}_$k }
}
harness::check routes_core_names {lsort [dict keys [routes::lengths $core]]} [lsort $names]
harness::check routes_core_check {dict keys [routes::check $core]} {l1 tap}
