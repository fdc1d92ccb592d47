# Junction area of the shorted dummies in the extracted comparator

The four dummies of the input pair share the tail diffusion and have their gates on tail, so source, drain and gate are one net and LVS drops them. Magic reports the merged source and drain of such a device as one terminal and leaves the other terminal with no area. ext2spice then gives that terminal the area and perimeter of the whole tail node. In the extracted comparator one dummy carries as=11.6p and ps=90u on tail, on top of the areas that the input pair and the tail switch already carry.

We set that area to zero by hand in the extracted netlist and reran the nominal die at slow and -20 C. The offset stayed at 0.98 mV, the decision time went from 3.77 to 3.80 ns, and the idle current from 6.8 to 4.2 nA (2.2 nA for the schematic). The extra junction therefore leaves the offset alone, but idle current and decision time from the extracted netlist carry it.
