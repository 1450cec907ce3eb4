# Multi-finger devices simulated with the wrong threshold

The first netlists gave each core device its total width with `nf` fingers (MN2 as W = 350 um, nf = 140). The kit's device wrappers compute a width-dependent threshold shift from the instance width `w`, which for such an instance is the total width, not the 2.5 um of one finger. Laid out, the same device is extracted as 140 fingers of 2.5 um, and at tt the extracted MN1 carried 23% less current at the same gate voltage than the schematic (0.44 against 0.57 mA in a 60-finger test at VGS 0.6 V). The bias replicas, which stay schematic, no longer tracked the extracted core.

Every core device and every replica of a core finger is now written as one finger with `mult` copies (W = 2.5, nf = 1, mult = 140), which is how the extraction lists it, and the schematic and extracted operating points agree. The same wrapper divides the mismatch by `sqrt(l * w * mult)`, so the area is counted right.
