
# Test input of tests/test_compare.sh, appended to a copy of the catalogue
library::cell eg_test_fight \
    inputs  {A} \
    outputs {Y {!A}} \
    kit     sky130_fd_sc_hd__inv_1

library::cell eg_test_nokit \
    inputs  {A} \
    outputs {Y {!A}}
