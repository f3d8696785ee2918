VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BUF_X2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.360 BY 5.040 ;
  SITE ixrow33_site ;
END BUF_X2

END LIBRARY
