VERSION 5.7 ;
MACRO knv_regtmr_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 55.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE KnevraSite ;
END knv_regtmr_1
END LIBRARY
