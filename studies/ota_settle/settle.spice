../ota_topology/settle.spice