# sizes in nm; rule names as in the kit's decks
GRID = 5

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
POLY_RESISTOR = (66, 13)
RPM = (86, 20)
URPM = (79, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# diff, tap and wells
DIFF_SPACE = 270  # difftap.3
NWELL_PDIFF_ENCLOSURE = 180  # difftap.8
NWELL_NTAP_ENCLOSURE = 180  # difftap.10
IMPLANT_ENCLOSURE = 125  # nsd.5a, psd.5a
IMPLANT_SPACE = 380  # nsd.1, psd.1

# poly
GATE_EXTENSION = 130  # poly.8
SOURCE_DRAIN_LENGTH = 250  # poly.7
POLY_SPACE = 210  # poly.2

# licon
LICON_SIZE = 170  # licon.1
LICON_SPACE = 170  # licon.2
LICON_DIFF_ENCLOSURE = 40  # licon.5a
LICON_DIFF_END_ENCLOSURE = 60  # licon.5c
LICON_TAP_ENCLOSURE = 120  # licon.7
LICON_POLY_ENCLOSURE = 80  # licon.8a, also met on the other edges
LICON_GATE_SPACE = 55  # licon.11
POLY_LICON_DIFF_SPACE = 190  # licon.14
POLY_LICON_PDIFF_SPACE = 235  # licon.9 + psdm.5a
NPC_ENCLOSURE = 100  # licon.15
NPC_GATE_SPACE = 90  # npc.4
NPC_SPACE = 270  # npc.2

# li1 and mcon
LI_SPACE = 170  # li.3
LI_LICON_ENCLOSURE = 80  # li.5
MCON_SIZE = 170  # ct.1
MCON_SPACE = 190  # ct.2

# met1, via and met2
MET1_SPACE = 140  # m1.2
MET1_AREA = 83000  # m1.6, in nm2
MET1_MCON_END_ENCLOSURE = 60  # m1.5
VIA_SIZE = 150  # via.1a
VIA_SPACE = 170  # via.2
VIA_ENCLOSURE = 55  # via.4a, m2.4
VIA_END_ENCLOSURE = 85  # via.5a, m2.5
MET2_SPACE = 140  # m2.2

# via2, met3, via3 and met4
VIA2_SIZE = 200  # via2.1a
VIA2_SPACE = 200  # via2.2
VIA2_ENCLOSURE = 85  # via2.5, m3.4
VIA3_SIZE = 200  # via3.1
VIA3_SPACE = 200  # via3.2
VIA3_ENCLOSURE = 90  # via3.5, m4.3
MET3_SPACE = 300  # m3.2
MET3_WIDTH = 300  # m3.1
MET3_AREA = 240000  # m3.6, nm2
MET4_SPACE = 300  # m4.2
MET4_WIDTH = 300  # m4.1
VIA2_MET2_ENCLOSURE = 40  # via2.4
VIA2_MET2_END_ENCLOSURE = 85  # via2.4a
MET3_WIDE_SPACE = 400  # m3.3cd

# precision poly resistors
RESISTOR_WIDTH = 350  # P+ poly.1a in Magic's rules
RESISTOR_LENGTH = 510  # P+ poly.1a on the body that Magic sees, 0.16 um shorter
RESISTOR_SPACE = 480  # poly.9
RESISTOR_DIFF_SPACE = 480  # poly.9
RESISTOR_SLOT_WIDTH = 190  # licon.1b
RESISTOR_SLOT_LENGTH = 2000  # licon.1c
RESISTOR_SLOT_SPACE = 510  # licon.2c
RESISTOR_SLOT_ENCLOSURE = 80  # licon.8a, li.5
RESISTOR_HEAD = 2160  # licon.1c + li.5, xpc extension in Magic's rules
RPM_ENCLOSURE = 200  # rpm.3
RESISTOR_PSDM_ENCLOSURE = 110  # rpm.4
RESISTOR_NPC_ENCLOSURE = 95  # rpm.5

# mim capacitor
CAPM_WIDTH = 1000  # capm.1
CAPM_MET3_ENCLOSURE = 140  # capm.3
CAPM_VIA3_ENCLOSURE = 140  # capm.4
CAPM_MET3_SPACE = 1340  # capm.2b + capm.3, unrelated metal3 in Magic's rules
CAPM_VIA2_SPACE = 100  # capm.8
