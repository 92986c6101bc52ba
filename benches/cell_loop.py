import sys

import loops

FILTER = loops.ROOT / "circuit" / "filter.spice"
NODES = ("v1p", "v1n", "v2p", "v2n")


# mode gates, driven in the bench by the kit drivers of the mode pins
MODE_GATES = ("wide", "wide_n", "sleep", "sleep_n")


def node_capacitors(nodes, label, text=None):
    """The filter's capacitors on node 1 (integrating capacitor halves with their bw switches, and wire
    loads), moved to `nodes`, a (positive, negative) pair, with `label` in front of each instance name
    and after each net of their own."""
    lines = loops.logical_lines(FILTER.read_text() if text is None else text)
    first, last = loops.subckt_span(lines, "filter")
    parts = [loops.element(line) for line in lines[first + 1:last] if not line.startswith(".")]
    parts = [part for part in parts if part.kind == "c" or "cap" in part.model or part.is_mos]
    nets = {"v1p": nodes[0], "v1n": nodes[1], "vss": "0", **{gate: gate for gate in MODE_GATES}}

    # switched plates: nets that join a capacitor of node 1 to a switch and nothing else
    plates = set()
    for part in parts:
        ends = {part.node(index) for index in range(len(part.nodes))}
        if not part.is_mos and ends & {"v1p", "v1n"}:
            plates |= ends - set(nets)
    nets.update({plate: f"{plate}_{label}" for plate in plates})

    picked = []
    for part in parts:
        ends = [part.node(index) for index in range(len(part.nodes))]
        if not set(ends) <= set(nets) or not set(ends) & ({"v1p", "v1n"} | plates):
            continue
        for index, net in enumerate(ends):
            part.tokens[part.nodes[index]] = nets[net]
        part.tokens[0] = f"{part.tokens[0][0]}{label}{part.tokens[0][1:]}"
        picked.append(" ".join(part.tokens))
    if not any(line.startswith("x") for line in picked):
        raise loops.NetlistError("the filter has no integrating capacitor on node 1")
    for plate in plates:
        if sum(line.split().count(nets[plate]) for line in picked) < 2:
            raise loops.NetlistError(f"{plate} joins a capacitor of node 1 to nothing else")
    return "\n".join(picked)


def cell_circuit(vdd, code, cell):
    code_nets = {f"c{bit}{end}": f"code{bit}{end}" for bit in range(5) for end in ("", "_n")}

    def transconductor(label, inputs, outputs, bias):
        nets = {"vss": "0", "inp": inputs[0], "inn": inputs[1], "outp": outputs[0], "outn": outputs[1],
                "ibias": bias, "cms": f"cms_{label[1:]}", **code_nets}
        return loops.instance(label, cell, "gm_cell", nets)

    drivers_line = loops.instance("xdrv", loops.DRIVERS, "sar_drivers", {"vss": "0"})
    loads = "\n".join(f"cw{line} {line} 0 100f" for line in code_nets.values())
    return f"""xsupply vdd iref supply
{loops.MODES}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
cwvcm vcm 0 100f
cwvcmr vcmr 0 30f

* cell under test, driven at vcm as Ga is
{transconductor("xdut", ("inp", "inn"), ("v1p", "v1n"), "ib1")}
xsource inp inn vcm signal_source

* its next stage on node 1: the node capacitance, the other cell's output and input pair (Gb, crossed)
* and the input pair of the following cell (Gc)
{node_capacitors(("v1p", "v1n"), "1")}
{transconductor("xother", ("v1p", "v1n"), ("v1n", "v1p"), "ib2")}
{transconductor("xnext", ("v1p", "v1n"), ("v2p", "v2n"), "ib3")}

* node 2 closed by a crossed cell, so that the following cell has a load at DC
{node_capacitors(("v2p", "v2n"), "2")}
{transconductor("xclose", ("v2p", "v2n"), ("v2n", "v2p"), "ib4")}

* static logic levels through the kit drivers
{drivers_line}
{loops.logic_levels(vdd, code, True)}
cldone done 0 0.5p
{loads}
"""


def prepare(env, folder):
    cell = loops.probed_cell(env, folder)
    includes = (cell, loops.ROOT / "cells" / "bias.spice", loops.STDCELLS, loops.DRIVERS, loops.STIMULUS)
    return loops.Setup(includes, lambda vdd, code: cell_circuit(vdd, code, cell), dict.fromkeys(NODES, "vcm"), {},
                       "nodes 1 and 2")


def cell_loops():
    return [loops.Loop(f"g{side}", (("xdut", f"g{side}"),)) for side in "pn"]


if __name__ == "__main__":
    sys.exit(loops.main(cell_loops(), "cell_loop", prepare))
