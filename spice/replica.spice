* ==============================================================================
* replica.spice     Replica word that times the sense instant
* ==============================================================================

.subckt replica ML REF EVAL MLRST OLE MCLR VBP VBC VBS TRIP VDDML VDD VSS

* care-bit loads
xbit0  ML VDD VSS replica_cell
xbit1  ML VDD VSS replica_cell
xbit2  ML VDD VSS replica_cell
xbit3  ML VDD VSS replica_cell
xbit4  ML VDD VSS replica_cell
xbit5  ML VDD VSS replica_cell
xbit6  ML VDD VSS replica_cell
xbit7  ML VDD VSS replica_cell
xbit8  ML VDD VSS replica_cell
xbit9  ML VDD VSS replica_cell
xbit10 ML VDD VSS replica_cell
xbit11 ML VDD VSS replica_cell
xbit12 ML VDD VSS replica_cell
xbit13 ML VDD VSS replica_cell
xbit14 ML VDD VSS replica_cell
xbit15 ML VDD VSS replica_cell

* comparator on VTRIP drives the trip line, its MATCH latch is unused
xsense ML REF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_UNUSED TRIP VDDML VDD VSS ml_sense
.ends replica
