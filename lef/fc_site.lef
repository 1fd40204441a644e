VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE fc_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 12.60 ;
END fc_site

END LIBRARY
