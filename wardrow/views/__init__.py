"""Library views generated from the cell descriptions (Verilog models)."""
