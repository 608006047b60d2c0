"""The block flow: structural Verilog of zadiab cells to a placed, routed
and checked block (``flow``), its parts (``netlist``, ``floorplan``,
``pnr``, ``merge``) and the demonstrators (``demo``)."""
