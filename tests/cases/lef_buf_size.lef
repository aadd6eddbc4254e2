VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vireo_mcml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SITE vireo_dh ;
END vireo_mcml_buf_1

END LIBRARY
