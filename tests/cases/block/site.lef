VERSION 5.8 ;

SITE hevel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.31 ;
END hevel_site

END LIBRARY
