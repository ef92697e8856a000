build/layout/replica_reference.mag: build/layout/replica_row.mag build/layout/replica_precharge.mag build/layout/replica_inverter.mag build/layout/sae_driver.mag
