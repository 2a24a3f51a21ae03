# ---------------------------------------------------------------------------
# routes_layers.tcl    a route given three layers
# ---------------------------------------------------------------------------

namespace eval routes {
    variable table {
        l1p_1  {metal7 metal6 metal5}  1.0  {0 0 0 100}
    }
}
