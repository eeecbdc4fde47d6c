* one pair, 2 transistors
.include "../cells.sp"
xonly in out vdd 0 pair
.end
