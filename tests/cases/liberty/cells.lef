# --------------------------------------------------------------------------
# cells.lef   two small macros, one without SIZE
# --------------------------------------------------------------------------

VERSION 5.7 ;

MACRO case_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END case_buf_1

MACRO case_nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END case_nosize_1

END LIBRARY
