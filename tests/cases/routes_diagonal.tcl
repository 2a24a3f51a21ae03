# ---------------------------------------------------------------------------
# routes_diagonal.tcl    a point list with a diagonal segment
# ---------------------------------------------------------------------------

namespace eval routes {
    variable table {
        l1p_1  metal3  1.0  {0 0 0 50 20 70}
    }
}
