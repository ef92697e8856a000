build/layout/replica_column.mag: build/layout/replica_row.mag build/layout/replica_trim_switch.mag build/layout/replica_precharge.mag build/layout/replica_inverter.mag build/layout/sae_driver.mag
