* edge caps, an extracted netlist that does not exist
* expect refused
* input absent.spice
