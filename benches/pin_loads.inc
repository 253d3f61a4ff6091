* Vouta output pins into the user's register, as loads
* The convert, delay and ramp benches read the held pins C1 to C7 and F1 to F3 at each
* capture edge themselves (pin_bits in scripts/quantizer_codes.py). A kit flop on each pin
* cost a sixth of every whole-quantizer run: ngspice holds a deck with XSPICE devices to a
* truncation tolerance of 1, and each flop's clock nodes switch on both clock edges. The D
* and CLK pins of the flops stay as loads (1.68 fF and 1.79 fF in the kit's typical Liberty).
CLQC1 C1 VSS 1.68f
CLQC2 C2 VSS 1.68f
CLQC3 C3 VSS 1.68f
CLQC4 C4 VSS 1.68f
CLQC5 C5 VSS 1.68f
CLQC6 C6 VSS 1.68f
CLQC7 C7 VSS 1.68f
CLQF1 F1 VSS 1.68f
CLQF2 F2 VSS 1.68f
CLQF3 F3 VSS 1.68f
CLQCLK CLK VSS 17.9f
