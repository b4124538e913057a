# Pin A lies on a track point, but on met1, not li1.
VERSION 5.7 ;
MACRO case_met1_only
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.000 1.380 1.330 ;
    END
  END A
END case_met1_only
END LIBRARY
