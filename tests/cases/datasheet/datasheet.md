# test datasheet

<!-- datasheet results: written by scripts/datasheet.tcl; do not edit -->
old
<!-- end of results -->

<!-- datasheet corners: written by scripts/datasheet.tcl; do not edit -->
<!-- end of corners -->

<!-- datasheet current: written by scripts/datasheet.tcl; do not edit -->
<!-- end of current -->

<!-- datasheet bits: written by scripts/datasheet.tcl; do not edit -->
<!-- end of bits -->

<!-- datasheet psrr: written by scripts/datasheet.tcl; do not edit -->
<!-- end of psrr -->

<!-- datasheet glitch: written by scripts/datasheet.tcl; do not edit -->
<!-- end of glitch -->

<!-- datasheet rate: written by scripts/datasheet.tcl; do not edit -->
<!-- end of rate -->

<!-- datasheet im3: written by scripts/datasheet.tcl; do not edit -->
<!-- end of im3 -->

<!-- datasheet offset: written by scripts/datasheet.tcl; do not edit -->
<!-- end of offset -->

<!-- datasheet leak: written by scripts/datasheet.tcl; do not edit -->
<!-- end of leak -->

<!-- datasheet db: written by scripts/datasheet.tcl; do not edit -->
<!-- end of db -->

<!-- datasheet area: written by scripts/datasheet.tcl; do not edit -->
<!-- end of area -->

tail
