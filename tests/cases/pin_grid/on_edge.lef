# Pin A touches the track point (0.23, 1.19) with its lower-left corner.
VERSION 5.7 ;
MACRO case_on_edge
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.230 1.190 0.570 1.330 ;
    END
  END A
END case_on_edge
END LIBRARY
