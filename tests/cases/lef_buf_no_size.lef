VERSION 5.8 ;

MACRO vireo_mcml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE vireo_dh ;
END vireo_mcml_buf_1

END LIBRARY
