"""Cell testbenches that signoff runs at each corner on the extracted netlist."""
