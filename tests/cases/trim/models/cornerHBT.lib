* cornerHBT.lib  Stand-in kit: no parameters

.LIB hbt_typ
.ENDL hbt_typ

.LIB hbt_typ_mismatch
.ENDL hbt_typ_mismatch
