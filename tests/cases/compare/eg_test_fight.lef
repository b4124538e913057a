# Test input of tests/test_compare.sh: the size of eg_test_fight
MACRO eg_test_fight
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END eg_test_fight
