# test datasheet

<!-- datasheet results: written by scripts/datasheet.tcl; do not edit -->
old
<!-- end of results -->

<!-- datasheet bits: written by scripts/datasheet.tcl; do not edit -->
<!-- end of bits -->

<!-- datasheet psrr: written by scripts/datasheet.tcl; do not edit -->
<!-- end of psrr -->

<!-- datasheet glitch: written by scripts/datasheet.tcl; do not edit -->
<!-- end of glitch -->

<!-- datasheet im3: written by scripts/datasheet.tcl; do not edit -->
<!-- end of im3 -->

<!-- datasheet offset: written by scripts/datasheet.tcl; do not edit -->
<!-- end of offset -->

<!-- datasheet area: written by scripts/datasheet.tcl; do not edit -->
<!-- end of area -->

tail
