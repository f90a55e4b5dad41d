* Case 2, off-state stack at cap_bcs and hbt_wcs

.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_wcs
.temp 27

.include case2_stack.inc

.end
