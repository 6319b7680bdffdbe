* feedback divider, N = 2 x (6, 7 or 8)
.subckt divider vdd vss clk ndiv0 ndiv1 fb slip
Xdiv2 vdd vss clk half half_b tspc_div2
Xdiv678 vdd vss half ndiv0 ndiv1 fb slip div678
.ends divider
