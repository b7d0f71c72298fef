# pairs 0 to 3 in the lower row, 4 to 7 in the upper, each 58.32 um square (rx_pair.mk)
foreach pair {0 1 2 3 4 5 6 7} {
  set x [expr {6.48 + 69.12 * ($pair % 4)}]
  set y [expr {$pair < 4 ? 6.48 : 90.72}]
  place_macro -macro_name "pair\\\[$pair\\\].pair_logic" -location [list $x $y] -orientation R0
}
