import textwrap

from .spice import ROOT

FINE_UNITS = 63
PARAMETERS = ".param vth=0.709 iref=20u\n"


def bit(value, k):
    return f"floor({value}/{2 ** k})-2*floor({value}/{2 ** (k + 1)})"


def code_sources(code="code"):
    """Static logic levels through 1 kohm for the DAC code, and the benches' own coarse and
    fine code sources, which read the subcircuit's coarse and fine."""
    lines = []
    for k in range(3, -1, -1):
        lines += [f"vd{k} d{k}_src 0 {{vdd*({bit(code, k)})}}", f"rd{k} d{k}_src d{k} 1k"]
    lines += [f".include {ROOT / 'bench/coarse_code.spice'}", f".include {ROOT / 'bench/fine_code.spice'}"]
    return "\n".join(lines) + "\n"


def dco_pins(circuit="dco"):
    fine = " ".join(f"f{k}" for k in range(FINE_UNITS - 1, -1, -1))
    lines = [f"x{circuit} vdd 0 en clk iref vth c5 c4 c3 c2 c1 c0"]
    lines += [f"+ {line}" for line in textwrap.wrap(fine, 96)]
    lines.append(f"+ d3 d2 d1 d0 above bufp bufn outp outn {circuit}")
    return "\n".join(lines) + "\n"


def references():
    # CLK is held low, so the comparator stays reset and no clock edge adds a
    # breakpoint to the runs.
    return textwrap.dedent("""\
        giref vdd iref vdd 0 {iref/vdd}
        riref vdd iref 10meg
        vvth vth_src 0 {vth}
        rvth vth_src vth 1k
        cvth vth 0 2p
        ven en_src 0 {vdd}
        ren en_src en 200
        vclk clk_src 0 0
        rclk clk_src clk 200
        """)


LOADS = "cabove above 0 5f\ncbufp bufp 0 20f\ncbufn bufn 0 20f\n"


def oscillator(name="oscillator", circuit="dco"):
    """One enabled DCO at fixed codes with its bench loads and no search logic."""
    return (f".subckt {name} vdd outp outn params: coarse=32 fine=32 code=10\n"
            + references() + code_sources() + dco_pins(circuit) + LOADS + f".ends {name}\n")
