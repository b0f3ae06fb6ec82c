* lasrc typical trim code

* the code at which the typical corner sits near 16 MHz before trim
.param typ_code=57

* its bits, for benches that drive TRIM0..TRIM6 with it
.param typ_bit0={typ_code - 2*floor(typ_code/2)}
.param typ_bit1={floor(typ_code/2) - 2*floor(typ_code/4)}
.param typ_bit2={floor(typ_code/4) - 2*floor(typ_code/8)}
.param typ_bit3={floor(typ_code/8) - 2*floor(typ_code/16)}
.param typ_bit4={floor(typ_code/16) - 2*floor(typ_code/32)}
.param typ_bit5={floor(typ_code/32) - 2*floor(typ_code/64)}
.param typ_bit6={floor(typ_code/64) - 2*floor(typ_code/128)}
