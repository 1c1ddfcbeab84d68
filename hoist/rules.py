"""SKY130 layout rules"""

# Values are in nanometres and carry the names of the kit's periphery
# rules. Where the library draws more than the minimum, the chosen value
# sits in the second group and says which rule it keeps.

GRID = 5

# Well
NWELL_1_WIDTH = 840
NWELL_2A_SPACING = 1270

# Diffusion and tap
DIFFTAP_1_WIDTH = 150
DIFFTAP_2_TRANSISTOR_WIDTH = 420
DIFFTAP_3_SPACING = 270
DIFFTAP_4_TAP_WIDTH = 290
DIFFTAP_8_NWELL_ENCLOSES_PDIFF = 180
DIFFTAP_9_NDIFF_TO_NWELL = 340
DIFFTAP_10_NWELL_ENCLOSES_NTAP = 180
DIFFTAP_11_PTAP_TO_NWELL = 130

# Poly
POLY_1A_WIDTH = 150
POLY_2_SPACING = 210
POLY_4_SPACING_TO_DIFF = 75
POLY_7_DIFF_EXTENSION = 250
POLY_8_ENDCAP = 130

# Local interconnect contact
LICON_1_SIZE = 170
LICON_2_SPACING = 170
LICON_5A_DIFF_ENCLOSURE = 40
LICON_5C_DIFF_ENCLOSURE_ONE_SIDE = 60
LICON_7_TAP_ENCLOSURE_ONE_SIDE = 120
LICON_8_POLY_ENCLOSURE = 50
LICON_8A_POLY_ENCLOSURE_ONE_SIDE = 80
LICON_11_SPACING_TO_GATE = 55
LICON_14_POLY_CONTACT_TO_DIFF = 190

# Local interconnect
LI_1_WIDTH = 170
LI_3_SPACING = 170
LI_5_LICON_ENCLOSURE_ONE_SIDE = 80

# Metal 1 contact
CT_1_SIZE = 170
CT_2_SPACING = 190

# Metal 1
M1_1_WIDTH = 140
M1_2_SPACING = 140
M1_4_MCON_ENCLOSURE = 30
M1_5_MCON_ENCLOSURE_ONE_SIDE = 60

# Via 1
VIA_1A_SIZE = 150
VIA_2_SPACING = 170
VIA_4A_M1_ENCLOSURE = 55
VIA_5A_M1_ENCLOSURE_ONE_SIDE = 85

# Metal 2
M2_1_WIDTH = 140
M2_2_SPACING = 140
M2_4_VIA_ENCLOSURE = 55
M2_5_VIA_ENCLOSURE_ONE_SIDE = 85

# Via 2
VIA2_1A_SIZE = 200
VIA2_4_M2_ENCLOSURE = 40
VIA2_4A_M2_ENCLOSURE_ONE_SIDE = 85

# Metal 3
M3_1_WIDTH = 300
M3_2_SPACING = 300
M3_4_VIA2_ENCLOSURE = 65
M3_6_AREA = 240000                                                   # nm2

# Via 3 and metal 4
VIA3_1_SIZE = 200
VIA3_4_M3_ENCLOSURE = 60
M4_3_VIA3_ENCLOSURE = 65

# MiM capacitor
CAPM_1_WIDTH = 1000
CAPM_2A_SPACING = 840
CAPM_2B_BOTTOM_PLATE_SPACING = 1200
CAPM_3_M3_ENCLOSURE = 140
CAPM_4_VIA3_ENCLOSURE = 140
CAPM_5_VIA3_SPACING = 140
CAPM_8_VIA2_SPACING = 140
CAPM_11_M3_SPACING = 1340

# Drawn values
GATE_TO_CONTACT = 70                                                 # licon.11 with margin
CONTACT_SIDE_ENCLOSURE = LICON_5C_DIFF_ENCLOSURE_ONE_SIDE            # licon.5a and licon.5c
GATE_BAR_GAP = 250                                                   # poly bar above diffusion, keeps licon.14
GATE_BAR_HEIGHT = LICON_1_SIZE + 2 * LICON_8_POLY_ENCLOSURE          # licon.8
GATE_BAR_OVERHANG = (LICON_1_SIZE + 2 * LICON_8A_POLY_ENCLOSURE_ONE_SIDE - POLY_1A_WIDTH) // 2  # licon.8a over one finger
TERMINAL_BAR_GAP = 150                                               # m1.2 with margin, bars and pads to the row
VIA1_PAD = VIA_1A_SIZE + 2 * VIA_5A_M1_ENCLOSURE_ONE_SIDE            # via.5a and m2.5 on every side
TAP_BAND = LICON_1_SIZE + 2 * 85                                     # difftap.4 with the cut centred
RING_METAL_BAND = CT_1_SIZE + 2 * M1_5_MCON_ENCLOSURE_ONE_SIDE       # m1.5 on both sides
RING_CLEARANCE = 400                                                 # device shapes to the inner edge of a ring
RING_CUT_PITCH = 2000                                                # ring contacts apart, few enough that the RC extraction of a block stays small
PTAP_TO_NWELL_GAP = 270                                              # difftap.11 with margin
MATCHED_BAR_GAP = 350                                                # poly bar to diffusion, clears the other device's endcap by poly.2
DUMMY_TIE_GAP = 250                                                  # dummy gate contact below diffusion, licon.9 with psdm.5a for a pfet
SOURCE_BAR_HEIGHT = 480                                              # wide enough that its drop stays far below the mirror error
MIM_UNIT = 7750                                                      # side of a unit of about 125 fF
MIM_COLUMN_GAP = 1500                                                # capm.11 from the next bottom plate with margin
MIM_STRIP = 450                                                      # bottom plate below the top plate, holds a via 2 and a via 3 by capm.5 and capm.8
MIM_ROW_GAP = MIM_STRIP + CAPM_11_M3_SPACING + 10                    # capm.11 from the strip of the unit above
