# a spec row with a line that is no key and value
[[spec]]
name   = "bandwidth"
figure = "frontend.bw_ghz"
min    5
