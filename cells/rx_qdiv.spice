* stub until the schematic lands
.subckt rx_qdiv ck ckb rst i q ib qb vdd vss
.ends
