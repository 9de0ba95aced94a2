# brthold -- the library's own site: double-height rows of two sky130 hd rows
# (2 x 2.72 um), the upper row flipped, ground on both outer rails.  The
# cells' LEF MACROs name it (SITE brthold_dbl); Magic's lef write does not
# write a SITE definition, so it is here.  Symmetry X is right because both
# outer rails are VGND; Y because the cells abut their mirror images.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE brthold_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END brthold_dbl

END LIBRARY
