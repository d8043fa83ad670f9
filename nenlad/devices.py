# ----------------------------------------------------------------------------
# devices.py  SG13G2 device lines for generated decks
# ----------------------------------------------------------------------------

# Diffusion lengths of the kit's sg13_hv subcircuits, um
SOURCE_END   = 0.34
SOURCE_SHARE = 0.38
FINGER_MIN   = 0.15

# rhigh at w = 0.5 um, typical, from a length sweep in ngspice
RHIGH_OHM_PER_UM = 3238.0
RHIGH_HEADS_OHM  = 320.0


def junctions(width, fingers):
    """as, ad (pm2) and ps, pd (um) as the kit computes them when as=0."""
    finger = max(width / fingers, FINGER_MIN)
    if fingers % 2:
        area = finger * (SOURCE_END + (fingers - 1) / 2 * SOURCE_SHARE)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + SOURCE_END + (fingers - 1) / 2 * SOURCE_SHARE)
        return area, area, perimeter, perimeter
    inner = max(0, (fingers - 2) / 2)
    source_area = finger * (2 * SOURCE_END + inner * SOURCE_SHARE)
    drain_area = finger * SOURCE_SHARE / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * SOURCE_END + inner * SOURCE_SHARE)
    drain_perimeter = (finger + SOURCE_SHARE) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def mos(name, drain, gate, source, bulk, kind, width, length, fingers=1):
    area_s, area_d, perim_s, perim_d = junctions(width, fingers)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_hv_{kind} w={width:g}u l={length:g}u ng={fingers} "
            f"as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u")


def rhigh(name, plus, minus, length, bends=0, width=0.5, bulk="0"):
    return f"{name} {plus} {minus} {bulk} rhigh w={width:g}u l={length:g}u b={bends}"


def rhigh_ohms(length):
    return RHIGH_OHM_PER_UM * length + RHIGH_HEADS_OHM


def rhigh_length(ohms):
    return (ohms - RHIGH_HEADS_OHM) / RHIGH_OHM_PER_UM
