SWITCH = "L=0.13u W={width}u"


def device(number, drain, gate, source, kind):
    bulk, model, width = ("VSS", "sg13_lv_nmos", 0.74) if kind == "n" else ("VDD", "sg13_lv_pmos", 0.98)
    return f"M${number} {drain} {gate} {source} {bulk} {model} " + SWITCH.format(width=width)


def tree(depth, spare_inverters=0):
    """Transmission-gate select tree of 2**depth data inputs, with its own select inverters
    and output inverter, plus spare inverters that only add inputs."""
    lines, count = [], 0

    def add(drain, gate, source, kind):
        nonlocal count
        count += 1
        lines.append(device(count, drain, gate, source, kind))

    def inverter(input_net, output_net):
        add(output_net, input_net, "VSS", "n")
        add(output_net, input_net, "VDD", "p")

    data = [f"A{index}" for index in range(2 ** depth)]
    selects = [f"S{level}" for level in range(depth)]
    spares = [f"I{index}" for index in range(spare_inverters)]
    for select in selects:
        inverter(select, f"{select}B")
    nodes = data
    for level, select in enumerate(selects):
        joined = []
        for pair in range(len(nodes) // 2):
            node = f"N{level}_{pair}"
            low, high = nodes[2 * pair], nodes[2 * pair + 1]
            add(low, f"{select}B", node, "n")
            add(low, select, node, "p")
            add(high, select, node, "n")
            add(high, f"{select}B", node, "p")
            joined.append(node)
        nodes = joined
    inverter(nodes[0], "XB")
    for index, spare in enumerate(spares):
        inverter(spare, f"O{index}")

    name = f"zd_case_tree{depth}_{spare_inverters}"
    pins = data + selects + spares + ["XB"] + [f"O{index}" for index in range(spare_inverters)]
    text = "\n".join([f".SUBCKT {name} {' '.join(pins)} VDD VSS"] + lines + [f".ENDS {name}"]) + "\n"
    settings = (f"[{name}]\ninputs = {data + selects + spares}\n"
                f"outputs = {['XB'] + [f'O{index}' for index in range(spare_inverters)]}\n")
    return name, text, settings.replace("'", '"')
