VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
SITE KnevraSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 3.780 ;
END KnevraSite
END LIBRARY
