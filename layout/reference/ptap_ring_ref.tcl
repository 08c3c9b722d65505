column::single_device_reference ptap_ring_ref n ptap
