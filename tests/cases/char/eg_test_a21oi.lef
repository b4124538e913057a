# eg_test_a21oi.lef   size of the netlist case, for its area
MACRO eg_test_a21oi
  SIZE 2.760 BY 2.720 ;
END eg_test_a21oi
