# ---------------------------------------------------------------------------
# routes_taps_unequal.tcl    equal L1 branches, tap routes 3 % apart
# ---------------------------------------------------------------------------

namespace eval routes {
    variable table {
        l1p_1   metal3  1.0  {0 0 0 100}
        l1n_1   metal4  1.0  {10 0 10 100}
        tapp_1  metal2  1.0  {20 0 20 103}
        tapn_1  metal2  1.0  {30 0 30 100}
    }
}
