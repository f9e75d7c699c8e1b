# Resistor sections shorted by their own joints

The first draw of the core joined each rppd section to the next at the end that carries the
shared net, whichever end that was. Because the netlist lists every section in the same
direction, the joint ran from the top of one section to the bottom of the next, and its vertical
piece lay along the whole next section and touched its other end. LVS found the string as one
rppd of L = 53.18 um against 312.8 um in the schematic, with most sections shorted.

The layout script now turns the sections so that the joints alternate between the top and the
bottom ends, as in a serpentine, and a joint only runs across the gap between two neighbours.
After the change the core matched its schematic.
