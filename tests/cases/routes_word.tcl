# ---------------------------------------------------------------------------
# routes_word.tcl    a point list with a word in it
# ---------------------------------------------------------------------------

namespace eval routes {
    variable table {
        l1p_1  metal3  1.0  {0 0 0 hundred}
    }
}
