* Hold bench over mismatch samples, each with the code its own search chose
* ----------------------------------------------------------------------------
* hold_window.sp  The hold bench with mismatch on
* ----------------------------------------------------------------------------
* The samples that land at the most and the least sensitive codes of the
* window are the ones this is for; each prints its codes beside its flags.

.param mc_mm_switch = 1
.include ../hold.sp
