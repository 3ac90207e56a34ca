VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN merge_one_each ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 6660 ) ;
COMPONENTS 2 ;
    - inverter vudra_inv_1 + PLACED ( 1920 0 ) N ;
    - tap vudra_tapvpwrvgnd_1 + PLACED ( 0 3330 ) FS ;
END COMPONENTS
END DESIGN
