# ---------------------------------------------------------------------------
# test_flow.tcl    tests of the flow bench's report parsing
# ---------------------------------------------------------------------------

source [file join $harness::root scripts flow.tcl]

proc flow_case {name} {
    flow::read_text [file join $harness::root tests cases flow_$name.txt]
}

set slow      [flow_case slow]
set fast      [flow_case fast]
set negative  [flow_case setup_negative]
set route     [flow_case route]

# one corner's figures
harness::near flow_setup        {dict get [flow::corner_report $slow] setup} 1.25 1e-9
harness::near flow_hold         {dict get [flow::corner_report $slow] hold} 0.31 1e-9
harness::near flow_hold_sign    {dict get [flow::corner_report $fast] hold} -0.04 1e-9
harness::near flow_setup_sign   {dict get [flow::corner_report $negative] setup} -0.35 1e-9
harness::check flow_flops       {dict get [flow::corner_report $slow] flops} 87
harness::check flow_antenna     {dict get [flow::corner_report $negative] antenna} 2

# worse of two corners, in both orders
harness::near flow_hold_worse_first  {dict get [flow::figures [list fast $fast slow $slow] $route] hold_slack_ns} -0.04 1e-9
harness::near flow_hold_worse_last   {dict get [flow::figures [list slow $slow fast $fast] $route] hold_slack_ns} -0.04 1e-9
harness::near flow_setup_worse_first {dict get [flow::figures [list slow $negative fast $fast] $route] setup_slack_ns} -0.35 1e-9
harness::near flow_setup_worse_last  {dict get [flow::figures [list slow $fast fast $negative] $route] setup_slack_ns} -0.35 1e-9
harness::near flow_setup_both_met    {dict get [flow::figures [list slow $slow fast $fast] $route] setup_slack_ns} 1.25 1e-9

# the last routing count, plus antenna nets
harness::check flow_route_last      {flow::route_violations $route} 0
harness::check flow_route_left      {flow::route_violations [flow_case route_left]} 3
harness::check flow_violations      {dict get [flow::figures [list slow $slow fast $fast] $route] violations} 0
harness::check flow_violations_sum  {dict get [flow::figures [list slow $negative fast $fast] [flow_case route_left]] violations} 5

# missing, garbled and untimed reports
harness::fails flow_no_hold        {flow::corner_report [flow_case no_hold]}
harness::fails flow_garbled        {flow::corner_report [flow_case garbled]}
harness::fails flow_untimed        {flow::corner_report [flow_case untimed]}
harness::fails flow_twice          {flow::corner_report "$slow\nworst slack max 0.5\n"}
harness::fails flow_empty          {flow::corner_report ""}
harness::fails flow_unclocked      {flow::figures [list slow [flow_case unclocked] fast $fast] $route}
harness::fails flow_no_corner      {flow::figures {} $route}
harness::fails flow_route_no_count {flow::route_violations [flow_case route_no_count]}
harness::fails flow_route_garbled  {flow::route_violations [flow_case route_garbled]}
harness::fails flow_file_missing   {flow_case absent}
