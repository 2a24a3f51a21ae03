# ---------------------------------------------------------------------------
# routes.tcl    soar_core channel routes below the slices
# ---------------------------------------------------------------------------

# Points are in um from the core's lower-left corner. Slice k spans
# x = 80 (k - 1) to 80 k, and soar_l2's bottom edge sits on the floor.
#
# l1n runs on metal4 straight above l1p on metal3 and splits from it only
# in the last 8 um, so every branch has the same neighbour along its length.
# Near branches are lengthened by 40 um meanders, each crossing one tap line
# twice, so every branch is 303 squares long and crosses six tap lines.
#
# A route that is not on metal2 ends in a via stack down to metal2 under its
# last point, and a metal2 stub carries it up to the floor and the slice's pin.

namespace eval routes {
    variable pitch 80.0
    variable floor 60.0

    variable table {
        l1p_1   metal3  1.0  {280 0 280 8 40 8 40 55 35 55 35 58}
        l1p_2   metal3  1.0  {280 0 280 16 120 16 120 32 80 32 80 36 120 36 120 55 115 55 115 58}
        l1p_3   metal3  1.0  {280 0 280 24 200 24 200 32 160 32 160 36 200 36 200 40 160 40 160 44 200 44 200 55 195 55 195 58}
        l1p_4   metal3  1.0  {280 0 280 32 240 32 240 36 280 36 280 40 240 40 240 44 280 44 280 48 240 48 240 52 280 52 280 55 275 55 275 58}
        l1p_5   metal3  1.0  {280 0 280 24 360 24 360 32 400 32 400 36 360 36 360 40 400 40 400 44 360 44 360 55 355 55 355 58}
        l1p_6   metal3  1.0  {280 0 280 16 440 16 440 32 480 32 480 36 440 36 440 55 435 55 435 58}
        l1p_7   metal3  1.0  {280 0 280 8 520 8 520 55 515 55 515 58}

        l1n_1   metal4  1.0  {280 0 280 8 40 8 40 55 45 55 45 58}
        l1n_2   metal4  1.0  {280 0 280 16 120 16 120 32 80 32 80 36 120 36 120 55 125 55 125 58}
        l1n_3   metal4  1.0  {280 0 280 24 200 24 200 32 160 32 160 36 200 36 200 40 160 40 160 44 200 44 200 55 205 55 205 58}
        l1n_4   metal4  1.0  {280 0 280 32 240 32 240 36 280 36 280 40 240 40 240 44 280 44 280 48 240 48 240 52 280 52 280 55 285 55 285 58}
        l1n_5   metal4  1.0  {280 0 280 24 360 24 360 32 400 32 400 36 360 36 360 40 400 40 400 44 360 44 360 55 365 55 365 58}
        l1n_6   metal4  1.0  {280 0 280 16 440 16 440 32 480 32 480 36 440 36 440 55 445 55 445 58}
        l1n_7   metal4  1.0  {280 0 280 8 520 8 520 55 525 55 525 58}

        tapp_1  metal2  1.0  {15 0 15 60}
        tapn_1  metal2  1.0  {65 0 65 60}
        tapp_2  metal2  1.0  {95 0 95 60}
        tapn_2  metal2  1.0  {145 0 145 60}
        tapp_3  metal2  1.0  {175 0 175 60}
        tapn_3  metal2  1.0  {225 0 225 60}
        tapp_4  metal2  1.0  {255 0 255 60}
        tapn_4  metal2  1.0  {305 0 305 60}
        tapp_5  metal2  1.0  {335 0 335 60}
        tapn_5  metal2  1.0  {385 0 385 60}
        tapp_6  metal2  1.0  {415 0 415 60}
        tapn_6  metal2  1.0  {465 0 465 60}
        tapp_7  metal2  1.0  {495 0 495 60}
        tapn_7  metal2  1.0  {545 0 545 60}
    }
}
