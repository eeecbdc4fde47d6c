.include absent_cells.sp
x1 a b vdd 0 pair
