* =====================================================================
* dhavo_front.spice     Core and replica, drawn as one cell
* =====================================================================

.include dhavo_core.spice
.include dhavo_replica.spice

.subckt dhavo_front vdd vss in fb e c inr fbr er cr vdl pdc pdcb pdh pdhb vbn vcas vcl
xcore  vdd vss in fb e c vdl pdc pdcb vbn vcas dhavo_core
xrep   vdd vss inr fbr er cr in vdl pdh pdhb vbn vcas vcl dhavo_replica
.ends dhavo_front
