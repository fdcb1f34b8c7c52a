# ==============================================================================
# emtal_site.lef : the emtal7t site, 0.46 x 2.38 um
# ==============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE emtal7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END emtal7t

END LIBRARY
