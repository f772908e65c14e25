* ==============================================================================
* replica_row.spice Sixteen replica_cell on one match line
* ==============================================================================

.subckt replica_row VDD VSS ML

xbit0   ML VDD VSS replica_cell
xbit1   ML VDD VSS replica_cell
xbit2   ML VDD VSS replica_cell
xbit3   ML VDD VSS replica_cell
xbit4   ML VDD VSS replica_cell
xbit5   ML VDD VSS replica_cell
xbit6   ML VDD VSS replica_cell
xbit7   ML VDD VSS replica_cell
xbit8   ML VDD VSS replica_cell
xbit9   ML VDD VSS replica_cell
xbit10 ML VDD VSS replica_cell
xbit11 ML VDD VSS replica_cell
xbit12 ML VDD VSS replica_cell
xbit13 ML VDD VSS replica_cell
xbit14 ML VDD VSS replica_cell
xbit15 ML VDD VSS replica_cell
.ends replica_row
