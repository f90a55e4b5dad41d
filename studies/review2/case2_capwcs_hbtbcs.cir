* Case 2, off-state stack at cap_wcs and hbt_bcs

.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_bcs
.temp 27

.include case2_stack.inc

.end
