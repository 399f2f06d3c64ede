"""SG13G2 logic drawing rules used by the generator, in nm."""

ACTIV_WIDTH = 150           # Act.a
ACTIV_SPACE = 210           # Act.b
ACTIV_AREA = 122_000        # Act.d, nm2
POLY_WIDTH = 130            # Gat.a
POLY_SPACE = 180            # Gat.b
POLY_ENDCAP = 180           # Gat.c
POLY_ACTIV_SPACE = 70       # Gat.d
CONT = 160                  # Cnt.a
CONT_ACTIV_ENCLOSURE = 70   # Cnt.c
CONT_POLY_ENCLOSURE = 70    # Cnt.d
POLY_CONT_ACTIV_SPACE = 140  # Cnt.e
CONT_GATE_SPACE = 110       # Cnt.f
PSD_CONT_SPACE = 90         # Cnt.g1, Cnt.g2
PSD_SPACE = 310             # pSD.b
PSD_PMOS_ENCLOSURE = 180    # pSD.c
PSD_TIE_ENCLOSURE = 30      # pSD.c1
PSD_NPLUS_SPACE = 30        # pSD.d1, N+ in the N-well
PSD_PGATE_ENCLOSURE = 300   # pSD.i
PSD_NGATE_SPACE = 300       # pSD.j
PSD_AREA = 250_000          # pSD.k, nm2
NWELL_PMOS_ENCLOSURE = 310  # NW.c
NWELL_NPLUS_SPACE = 310     # NW.d
NWELL_TIE_ENCLOSURE = 240   # NW.e
M1_WIDTH = 160              # M1.a
M1_SPACE = 180              # M1.b
M1_ENDCAP = 50              # M1.c1
M1_AREA = 90_000            # M1.d, nm2
VIA1 = 190                  # V1.a
M1_VIA1_ENCLOSURE = 10      # V1.c
M1_VIA1_ENDCAP = 50         # V1.c1
M2_WIDTH = 200              # M2.a
M2_SPACE = 210              # M2.b
M2_VIA1_ENCLOSURE = 5

# a contact region of the diffusion is at least this tall
CONTACT_DIFFUSION = CONT + 2 * CONT_ACTIV_ENCLOSURE


def gate_to_contact(gate_width: int, region_height: int) -> int:
    """Space from a gate to the next diffusion contact.

    Where the diffusion widens from the gate to the contact region, the step
    must keep Gat.d from the gate's poly, so the contact moves out by that much.
    """
    if gate_width >= region_height:
        return CONT_GATE_SPACE
    return max(CONT_GATE_SPACE, POLY_ACTIV_SPACE + CONT_ACTIV_ENCLOSURE)
