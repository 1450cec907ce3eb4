#!/usr/bin/env python3
"""LNA core leaf schematics"""
import os
from schematic import Sch, symbol

FOLDER = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write(name, text):
    print(f"writing {name}")
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(text)


# Matching stage
s = Sch('lna_cells.py')
s.title('Current-reuse inverter', -40, -300)
s.fet('p', 'pfet_01v8_lvt', 'M1', 0, -180, 160, 0.5, 40, ('Y', 'X', 'VDD', 'VDD'),
      'MP1: lvt for headroom, L 0.5 for ro; self-biases to MN1 current at VSG near 1 V')
s.fet('n', 'nfet_01v8_lvt', 'M2', 0, -40, 150, 0.15, 60, ('Y', 'XN', 'VSS', 'VSS'),
      'MN1: 60 fingers of 2.5 um as in MN2; 3.4 mA at gm/Id near 12 sets Rin with MP1 and RF')
s.title('Shunt feedback', 600, -300)
s.res('R1', 640, -180, 5.73, 5.7, 'X', 'Y', 'VSS', 'RF: about 400 ohm; Y over X near 7 and a noise share near 0.2')
s.title('Coupling to MN1 and MN2', 600, -60)
for i, x in enumerate((640, 760, 880, 1000)):
    s.cap(f'C{i + 1}', x, 40, 23, 23, 'X', 'XN', 'CX quarter: 4.2 pF in all holds XN near 0.8 of X' if i == 0 else 'CX quarter')
s.res('R2', 640, 200, 0.35, 20, 'VBN', 'XN', 'VSS', 'about 19 kohm: with CX a 2 MHz corner, and little noise on XN')
s.ports(0, 140, [('iopin', 'VDD'), ('iopin', 'VSS'), ('iopin', 'X'), ('iopin', 'XN'), ('iopin', 'Y'), ('ipin', 'VBN')])
write('lna_inv.sch', s.text())
write('lna_inv.sym', symbol([('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('X', 'inout', 'left'),
                             ('XN', 'inout', 'right'), ('Y', 'inout', 'right'), ('VBN', 'in', 'left')]))

# Combiner
s = Sch('lna_cells.py')
s.title('Auxiliary common source and cascode', -40, -300)
s.fet('n', 'nfet_01v8_lvt', 'M1', 0, -40, 300, 0.15, 120, ('N2', 'XN', 'VSS', 'VSS'),
      'MN2: twice MN1, same finger; about 4 mA and 55 mS')
s.fet('n', 'nfet_01v8_lvt', 'M2', 0, -180, 300, 0.15, 120, ('RFOUT', 'VBC', 'N2', 'VSS'),
      'MNC: as wide as MN2, so MN2 keeps 0.2 V at the slow corner and its Miller factor stays near two')
s.title('Follower and current source', 600, -300)
s.fet('n', 'nfet_01v8_lvt', 'M3', 640, -40, 56, 0.25, 20, ('VDD', 'YF', 'RFOUT', 'RFOUT'),
      'MF: own p-well in deep n-well tied to RFOUT, no body effect; about 3 mA at gm near 16 mS')
s.fet('p', 'pfet_01v8_lvt', 'M4', 640, -180, 120, 0.5, 24, ('RFOUT', 'VBP', 'VDD', 'VDD'),
      'MPB: lvt for headroom at 1.71 V; L 0.5 keeps gm/Id near 5 for low noise; supplies what MN2 draws beyond MF')
s.cap('C1', 640, 120, 20, 20, 'YF', 'Y', 'CF: 0.8 pF, bottom plate on Y to keep YF clean')
s.res('R1', 880, 120, 0.35, 20, 'VBF', 'YF', 'VSS', 'about 19 kohm: with CF a 10 MHz corner')
s.ports(0, 140, [('iopin', 'VDD'), ('iopin', 'VSS'), ('iopin', 'XN'), ('iopin', 'Y'), ('iopin', 'RFOUT'),
                 ('ipin', 'VBC'), ('ipin', 'VBP'), ('ipin', 'VBF')])
write('lna_comb.sch', s.text())
write('lna_comb.sym', symbol([('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('XN', 'inout', 'left'),
                              ('Y', 'inout', 'left'), ('RFOUT', 'inout', 'right'), ('VBC', 'in', 'left'),
                              ('VBP', 'in', 'left'), ('VBF', 'in', 'left')]))
