VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO small_inv_1
  CLASS CORE ;
  FOREIGN small_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END small_inv_1

MACRO small_nosize_1
  CLASS CORE ;
  FOREIGN small_nosize_1 ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END small_nosize_1

MACRO small_badsize_1
  CLASS CORE ;
  FOREIGN small_badsize_1 ;
  SIZE 1.380 BY two ;
  SITE unithd ;
END small_badsize_1

MACRO small_twosize_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 2.760 BY 2.720 ;
END small_twosize_1

MACRO small_open_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;

END LIBRARY
