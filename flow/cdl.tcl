read_db $::env(ROUTED_ODB)
write_cdl -masters $::env(CELL_SPICE) $::env(ROUTED_CDL)
