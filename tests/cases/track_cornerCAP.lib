* MIM corners in the form of the kit's corner file
.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
