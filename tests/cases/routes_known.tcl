# ---------------------------------------------------------------------------
# routes_known.tcl    one route of 40 squares, counted by hand
# ---------------------------------------------------------------------------

# 10 + 30 + 40 um at 2 um wide
namespace eval routes {
    variable table {
        l1p_1  metal3  2.0  {0 0 0 10 30 10 30 50}
    }
}
