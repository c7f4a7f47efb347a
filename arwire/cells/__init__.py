"""Our cells: netlists, characterisation runs and measurement, Liberty and Verilog."""
