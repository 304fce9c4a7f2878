"""IHP SG13G2 device cards."""

from slicetile.kit import Kit, format_number

# parameters that are lengths in um in the library and metres in the kit's models
LENGTHS = ("w", "l")


class IhpSg13g2(Kit):
    # The kit's models are subcircuits (sg13_lv_nmos d g s b, cap_cmim PLUS MINUS, rhigh 1 2 bn) whose
    # lengths are in metres, so w and l carry the unit suffix u. The terminal order matches sky130's:
    # MOS d g s b, MIM c0 (top) c1 (bottom), resistor r0 r1 sub.

    def card(self, name, model, nets, params):
        values = []
        for key, value in params.items():
            text = format_number(value)
            values.append(f"{key}={text}u" if key in LENGTHS else f"{key}={text}")
        return f"X{name} {' '.join(nets)} {model} {' '.join(values)}".rstrip()


KIT_CLASS = IhpSg13g2
