* overstress case  one instance of the two-level cell
* ==============================================================================
* overstress_deck.sp  top-level nets of the stress test
* ==============================================================================
.subckt wrapper P Q VDD
xhidden  P Q body VDD 0  outer
.ends wrapper

vdd   vdd   0  1.2
xdut  in    out  body  vdd  0  outer
.end
