# ---------------------------------------------------------------------------
# routes_unequal.tcl    two L1 branches 3 % apart, short one first
# ---------------------------------------------------------------------------

namespace eval routes {
    variable table {
        l1p_1  metal3  1.0  {0 0 0 100}
        l1n_1  metal4  1.0  {10 0 10 50 20 50 20 93}
    }
}
