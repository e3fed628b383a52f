"""The own extraction for cells with a stub: kit LVS devices, kpex wiring capacitance, stub trace
capacitors, under the schematic's flattened names (architecture section 8)."""
