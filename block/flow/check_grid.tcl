# Power grid of the routed block, with every placed cell on it
read_db $::env(AGLET_ODB)
check_power_grid -net VDD
check_power_grid -net VSS
