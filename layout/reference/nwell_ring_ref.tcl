column::single_device_reference nwell_ring_ref p nwell
