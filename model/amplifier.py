# ==========================================================================
# amplifier.py  gain and match of trilna as a cascade of blocks
# ==========================================================================
"""S21 into the mixer load, stage by stage.

The core is known by its admittance matrix at PORTS, its own pins, from
the block simulation of one mode. The load holds the windings and the
core's leads. The cascade is

    J     = -y(load, rfin) v_in,  v_in = Gs / (Gs + y_in)     input stage, Norton
    V     = (Y_coils + Y_ports)^-1 J                          three-winding load
    I_c   = sum over the ports of Gm_k V_k,  Gm_k = -y(outc, k)   gm paths
    V_c   = I_c / Y_c                                         RL, Qcas and the follower's input
    V_out = A_f V_c,  A_f = -y(rfout, outc) / (y(rfout, rfout) + Y_mixer + Y_det)
    S21   = 2 V_out / Vs

Y_ports is the core's admittance at the load nodes with rfin on its source,
outc open and rfout on the mixer and detector, so it holds the Miller and
reverse paths of the core. Only the direct paths from the load nodes and
from rfin to outc and rfout, which bypass the gm cells and the cascode, are
left out.
"""

import numpy as np

from model import load

PORTS      = ("rfin",) + load.LOAD_NODES + ("outc", "rfout")
SOURCE     = 0
LOAD       = [PORTS.index(node) for node in load.LOAD_NODES]
OUTC       = PORTS.index("outc")
OUTPUT     = PORTS.index("rfout")
MODES      = ("wb", "lb", "hb")
MODE_PORT  = {"wb": "p1", "lb": "p2", "hb": "p3"}


def mixer_admittance(frequency, resistance, capacitance):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / resistance + 1j * omega * capacitance


def _checked(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.ndim != 3 or admittance.shape[1:] != (len(PORTS), len(PORTS)):
        raise ValueError(f"core admittance has shape {admittance.shape}, not (f, {len(PORTS)}, {len(PORTS)})")
    if not np.all(np.isfinite(admittance)):
        raise ValueError("core admittance holds a non-finite value")
    return admittance


# --------------------------------------------------------------------------
# blocks
# --------------------------------------------------------------------------

def input_stage(admittance, source_resistance):
    """Norton current at the load nodes per volt of source, and y_in.

    y_in is the input admittance with the load nodes shorted; the Norton
    current flows out of the core into the load.
    """
    admittance = _checked(admittance)
    source_conductance = 1 / source_resistance
    input_admittance = admittance[:, SOURCE, SOURCE]
    input_voltage = source_conductance / (source_conductance + input_admittance)
    norton = -admittance[:, LOAD, SOURCE] * input_voltage[:, None]
    return norton, input_admittance


def transconductance(admittance):
    """Gm of each path into the shared cascode, with outc shorted."""
    return -_checked(admittance)[:, OUTC, LOAD]


def port_admittance(admittance, source_resistance, output_load):
    """The core at the load nodes in operation (shape f, 6, 6).

    rfin sits on the source resistance, outc is open and rfout carries
    output_load, so the others are folded in by their Schur complement.
    """
    admittance = _checked(admittance)
    others = [SOURCE, OUTC, OUTPUT]
    terminations = np.zeros((len(admittance), 3, 3), dtype=complex)
    terminations[:, 0, 0] = 1 / source_resistance
    terminations[:, 2, 2] = output_load
    inner = admittance[:, others][:, :, others] + terminations
    return (admittance[:, LOAD][:, :, LOAD]
            - admittance[:, LOAD][:, :, others] @ np.linalg.solve(inner, admittance[:, others][:, :, LOAD]))


def output_node(admittance, output_load):
    """Admittance at outc: RL, Qcas, wiring and the follower's input."""
    admittance = _checked(admittance)
    return (admittance[:, OUTC, OUTC]
            - admittance[:, OUTC, OUTPUT] * admittance[:, OUTPUT, OUTC]
            / (admittance[:, OUTPUT, OUTPUT] + output_load))


def follower_gain(admittance, output_load):
    """V(rfout) / V(outc) of the emitter follower into its load."""
    admittance = _checked(admittance)
    return -admittance[:, OUTPUT, OUTC] / (admittance[:, OUTPUT, OUTPUT] + output_load)


# --------------------------------------------------------------------------
# cascade
# --------------------------------------------------------------------------

def stages(admittance, transformer, frequency, output_load, source_resistance=50.0):
    """Every block's figure of one mode, and S21 as their product."""
    norton, input_admittance = input_stage(admittance, source_resistance)
    ports = port_admittance(admittance, source_resistance, output_load)
    network = load.load_network(transformer, ports, frequency)
    port_voltage = np.einsum("fij,fj->fi", network.z, norton)
    gm = transconductance(admittance)
    cascode_current = np.einsum("fi,fi->f", gm, port_voltage)
    node = output_node(admittance, output_load)
    follower = follower_gain(admittance, output_load)
    return {
        "norton": norton,
        "input_admittance": input_admittance,
        "port_admittance": ports,
        "load": network,
        "port_voltage": port_voltage,
        "transconductance": gm,
        "output_node": node,
        "follower": follower,
        "s21": 2 * follower * cascode_current / node,
    }


def s21(admittance, transformer, frequency, output_load, source_resistance=50.0):
    return stages(admittance, transformer, frequency, output_load, source_resistance)["s21"]


def s11(admittance, transformer, frequency, output_load, source_resistance=50.0):
    """Input reflection with the load, outc open and rfout loaded."""
    admittance = _checked(admittance)
    others = LOAD + [OUTC, OUTPUT]
    count = len(LOAD)
    terminations = np.zeros((len(admittance), len(others), len(others)), dtype=complex)
    terminations[:, :count, :count] = load.coil_admittance(transformer, frequency)
    terminations[:, count + 1, count + 1] = output_load
    inner = admittance[:, others][:, :, others] + terminations
    input_admittance = (admittance[:, SOURCE, SOURCE]
                        - np.einsum("fi,fi->f", admittance[:, SOURCE, others],
                                    np.linalg.solve(inner, admittance[:, others, SOURCE][..., None])[..., 0]))
    return (1 - source_resistance * input_admittance) / (1 + source_resistance * input_admittance)


def gain_db(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0):
        raise ValueError("a gain of zero has no dB value")
    return 20 * np.log10(magnitude)
