# No MACRO statement at all.
VERSION 5.7 ;
END LIBRARY
