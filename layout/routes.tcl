# ---------------------------------------------------------------------------
# routes.tcl    soar_core channel routes below the slices
# ---------------------------------------------------------------------------

# Points are in um from the core's lower-left corner. Slice k spans
# x = 80 (k - 1) to 80 k, and soar_l2's bottom edge sits on the floor.
#
# A route's layer is one metal, or a pair of metals for its horizontal and
# vertical segments with a via at every bend. A route that is not on metal2
# ends in a via stack down to metal2 under its last point, and a metal2 stub
# carries it up to the floor and the slice's pin.
#
# The L1 lines are two trees on topmetal2 (horizontal) and topmetal1
# (vertical). Every branch runs 240 um across and 40 um up, so every branch
# is 140 squares. Near slices are reached by running past them and turning
# back on the track above. Each line's trunk feeds its own left half on the
# low tracks (y = 6 to 14) and the far half on the high tracks (y = 25 to
# 37), and l1n is l1p mirrored about x = 280. The high trees cross over at the
# middle, so l1n's high tracks sit 4 um above l1p's.

namespace eval routes {
    variable pitch 80.0
    variable floor 42.0

    variable table {
        l1p_1   {metal7 metal6}  2.0  {275 0 275 6 35 6 35 40}
        l1p_2   {metal7 metal6}  2.0  {275 0 275 6 75 6 75 14 115 14 115 40}
        l1p_3   {metal7 metal6}  2.0  {275 0 275 6 115 6 115 10 195 10 195 40}
        l1p_4   {metal7 metal6}  2.0  {275 0 275 25 395 25 395 33 275 33 275 40}
        l1p_5   {metal7 metal6}  2.0  {275 0 275 25 435 25 435 29 355 29 355 40}
        l1p_6   {metal7 metal6}  2.0  {275 0 275 25 475 25 475 33 435 33 435 40}
        l1p_7   {metal7 metal6}  2.0  {275 0 275 25 515 25 515 40}

        l1n_1   {metal7 metal6}  2.0  {285 0 285 29 45 29 45 40}
        l1n_2   {metal7 metal6}  2.0  {285 0 285 29 85 29 85 37 125 37 125 40}
        l1n_3   {metal7 metal6}  2.0  {285 0 285 29 125 29 125 33 205 33 205 40}
        l1n_4   {metal7 metal6}  2.0  {285 0 285 29 165 29 165 37 285 37 285 40}
        l1n_5   {metal7 metal6}  2.0  {285 0 285 6 445 6 445 10 365 10 365 40}
        l1n_6   {metal7 metal6}  2.0  {285 0 285 6 485 6 485 14 445 14 445 40}
        l1n_7   {metal7 metal6}  2.0  {285 0 285 6 525 6 525 40}

        tapp_1  metal2  1.0  {15 0 15 42}
        tapn_1  metal2  1.0  {65 0 65 42}
        tapp_2  metal2  1.0  {95 0 95 42}
        tapn_2  metal2  1.0  {145 0 145 42}
        tapp_3  metal2  1.0  {175 0 175 42}
        tapn_3  metal2  1.0  {225 0 225 42}
        tapp_4  metal2  1.0  {255 0 255 42}
        tapn_4  metal2  1.0  {305 0 305 42}
        tapp_5  metal2  1.0  {335 0 335 42}
        tapn_5  metal2  1.0  {385 0 385 42}
        tapp_6  metal2  1.0  {415 0 415 42}
        tapn_6  metal2  1.0  {465 0 465 42}
        tapp_7  metal2  1.0  {495 0 495 42}
        tapn_7  metal2  1.0  {545 0 545 42}
    }
}
