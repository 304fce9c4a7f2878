"""SkyWater SKY130 device cards."""

from slicetile.kit import Kit, format_number


class Sky130(Kit):
    # The kit's models are subcircuits, so every device is an X line.
    # Terminal order: MOS d g s b, MIM c0 (top) c1 (bottom), resistor r0 r1 sub.

    def card(self, name, model, nets, params):
        values = " ".join(f"{key}={format_number(value)}" for key, value in params.items())
        return f"X{name} {' '.join(nets)} {model} {values}".rstrip()


KIT_CLASS = Sky130
