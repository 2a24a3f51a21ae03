# ---------------------------------------------------------------------------
# routes_pair.tcl    one route on two layers, 40 squares
# ---------------------------------------------------------------------------

# 10 + 60 + 10 um at 2 um wide
namespace eval routes {
    variable table {
        l1p_1  {metal7 metal6}  2.0  {0 0 0 10 60 10 60 20}
    }
}
