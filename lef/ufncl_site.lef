VERSION 5.8 ;
SITE ufncl_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.48 BY 4.07 ;
END ufncl_site
END LIBRARY
