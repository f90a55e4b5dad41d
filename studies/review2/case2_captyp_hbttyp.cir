* Case 2, off-state stack at cap_typ and hbt_typ

.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27

.include case2_stack.inc

.end
