from pathlib import Path

def mos(name, d, g, s, b, kind, w, l, note=""):
    ad = round(0.29 * w, 4)
    pd = round(2 * w + 0.58, 4)
    fet = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    line = f"{name} {d} {g} {s} {b} {fet} w={w:g} l={l:g} ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}"
    return line + (f" $ {note}" if note else "")

out = ["* Written by cells/trim.py, which types out the regular finger lists; edit the script, not this file.",
       ".subckt trim VDD VSS EN IIN IOUT T6 T5 T4 T3 T2 T1 T0 HALF", ""]

def inverter(prefix, inp, outp, note):
    return [mos(f"{prefix}P", outp, inp, "VDD", "VDD", "p", 0.42, 0.5, note),
            mos(f"{prefix}N", outp, inp, "VSS", "VSS", "n", 0.42, 0.5, note)]

out.append("* LOGIC DECODE")
out += inverter("XMENB", "EN", "ENB", "static pin, small and low leakage")
out += inverter("XMENH", "ENB", "ENH", "static pin, small and low leakage")
for k in range(6, -1, -1):
    out += inverter(f"XMT{k}B", f"T{k}", f"T{k}B", "static pin, small and low leakage")
    out += inverter(f"XMT{k}H", f"T{k}B", f"T{k}H", "static pin, small and low leakage")
out += inverter("XMHB", "HALF", "HALFB", "static during each step, small and low leakage")
out += inverter("XMHH", "HALFB", "HALFH", "static during each step, small and low leakage")
out.append("")

out.append("* INPUT SWITCH")
out.append("* The pfet carries the pin at slow and low supply, where INTOP sits near 1.05 V.")
out.append(mos("XMSWN", "IIN", "ENH", "INTOP", "VSS", "n", 2, 0.5, "opens the pin with EN low"))
out.append(mos("XMSWP", "IIN", "ENB", "INTOP", "VDD", "p", 4, 0.5, "a few mV at 200 nA"))
out.append("")

out.append("* INPUT DIODE")
out.append("* The top device sets the cascode gates, so every copy's bottom drain sits at INGATE.")
out.append(mos("XMIT", "INTOP", "INTOP", "INGATE", "VSS", "n", 23, 2, "W/L 11.5 at ITUNE, the density of every cascode"))
for j in range(1, 24):
    note = "A finger, 80 um2 for 0.9% sigma at 24 gm/I" if j == 1 else f"A finger {j} of 23"
    out.append(mos(f"XMI{j}", "INGATE", "INGATE", "VSS", "VSS", "n", 4, 20, note))
out.append("")

out.append("* FIXED PART")
out.append("* Four of the 23 input fingers give 0.174 ITUNE, which the output mirror takes to a scale of 0.70.")
for j in range(1, 5):
    note = "A finger, alike to the input" if j == 1 else f"A finger {j} of 4"
    out.append(mos(f"XMF{j}", "FIXBOT", "INGATE", "VSS", "VSS", "n", 4, 20, note))
out.append(mos("XMFC", "OUTGATE", "INTOP", "FIXBOT", "VSS", "n", 4, 2, "cascode, W/L of XMIT times 4/23"))
out.append("")

out.append("* CODE REFERENCE")
out.append("* The DAC runs at 0.136 nA a step, too sparse for fingers alike to the input, so a second")
out.append("* mirror feeds its own reference. Every ratio stays between fingers of one shape, because")
out.append("* shapes of different W or L drift apart by 8% from 0 to 70 C.")
out.append(mos("XMC1", "COPYBOT", "INGATE", "VSS", "VSS", "n", 4, 20, "A finger, ITUNE/23"))
out.append(mos("XMCC", "COPYGATE", "INTOP", "COPYBOT", "VSS", "n", 1, 2, "cascode, W/L of XMIT over 23"))
for j in range(1, 5):
    note = "pfet finger, 1.1 nA each" if j == 1 else f"pfet diode finger {j} of 4"
    out.append(mos(f"XMPD{j}", "COPYGATE", "COPYGATE", "VDD", "VDD", "p", 4, 20, note))
for j in range(1, 4):
    note = "3 of 4 fingers give the reference 0.75 ITUNE/23" if j == 1 else f"pfet copy finger {j} of 3"
    out.append(mos(f"XMPC{j}", "REFTOP", "COPYGATE", "VDD", "VDD", "p", 4, 20, note))
out.append(mos("XMRT", "REFTOP", "REFTOP", "REFGATE", "VSS", "n", 1.5, 2, "W/L 0.75 at the reference current"))
for j in range(1, 13):
    note = "B finger, 2 steps each" if j == 1 else f"B finger {j} of 12"
    out.append(mos(f"XMR{j}", "REFGATE", "REFGATE", "VSS", "VSS", "n", 2, 20, note))
out.append("")

out.append("* CODE DAC")
out.append("* Plain binary on 2-step B fingers of 40 um2 (1.3% sigma). A thermometer top would not help,")
out.append("* because the 1% step limit at low codes makes the bit 4 and bit 5 carries as demanding as")
out.append("* the MSB carry. Each bit steers to the output or to the dump, so the gates stay still and")
out.append("* the off bits leak nothing into the reference.")
out.append(mos("XMD0A", "B0BOT", "REFGATE", "B0MID", "VSS", "n", 2, 20, "bit 0, a stack of two B fingers, about 1.1 steps"))
out.append(mos("XMD0B", "B0MID", "REFGATE", "VSS", "VSS", "n", 2, 20, "see XMD0A"))
for k in range(1, 7):
    n = 2 ** (k - 1)
    for j in range(1, n + 1):
        if j == 1:
            note = f"bit {k}, {n} B finger" + ("s" if n > 1 else "")
        else:
            note = f"bit {k} finger {j} of {n}"
        out.append(mos(f"XMD{k}_{j}", f"B{k}BOT", "REFGATE", "VSS", "VSS", "n", 2, 20, note))
out.append("* The half step is on at every code and is steered away during a search, so that the search")
out.append("* ends on the code nearest its target rather than the one below.")
out.append(mos("XMDHA", "BHBOT", "REFGATE", "BHMID", "VSS", "n", 1, 20, "half step, a stack of two half B fingers"))
out.append(mos("XMDHB", "BHMID", "REFGATE", "VSS", "VSS", "n", 1, 20, "see XMDHA"))
out.append("")

out.append("* STEERING")
for k in range(6, -1, -1):
    out.append(mos(f"XMS{k}O", "DACBOT", f"T{k}H", f"B{k}BOT", "VSS", "n", 1, 0.5, "switch, no drop at 9 nA" if k == 6 else "see XMS6O"))
    out.append(mos(f"XMS{k}D", "DUMP", f"T{k}B", f"B{k}BOT", "VSS", "n", 1, 0.5, "switch, alike to XMS6O" if k == 6 else "see XMS6D"))
out.append(mos("XMSHO", "DACBOT", "HALFB", "BHBOT", "VSS", "n", 1, 0.5, "see XMS6O"))
out.append(mos("XMSHD", "DUMP", "HALFH", "BHBOT", "VSS", "n", 1, 0.5, "see XMS6D"))
out.append("* Both cascodes are sized for half the code current. Away from mid-code the two drains part by")
out.append("* up to about 0.2 V, which bends the law smoothly but moves no single step.")
out.append(mos("XMDC", "OUTGATE", "REFTOP", "DACBOT", "VSS", "n", 4, 2, "cascode, W/L of XMRT times 64/24"))
out.append(mos("XMDD", "VDD", "REFTOP", "DUMP", "VSS", "n", 4, 2, "same as XMDC"))
out.append("")

out.append("* OUTPUT MIRROR")
out.append("* 1:4, so the DAC costs a quarter of what it delivers.")
for j in range(1, 5):
    note = "pfet finger at 6.25 nA, 1.1% sigma at 17 gm/I" if j == 1 else f"pfet diode finger {j} of 4"
    out.append(mos(f"XMPO{j}", "OUTGATE", "OUTGATE", "VDD", "VDD", "p", 4, 20, note))
for j in range(1, 17):
    note = "alike to XMPO1" if j == 1 else f"output finger {j} of 16"
    out.append(mos(f"XMPQ{j}", "IOUT", "OUTGATE", "VDD", "VDD", "p", 4, 20, note))
out.append("")

out.append("* START-UP")
out.append("* REFGATE carries about 80 fingers on 3.3 nA and would take 1.5 ms to rise on its own. Each boost")
out.append("* compares a sense finger on a slow gate with a current from the faster side and amplifies the")
out.append("* shortfall, so it fades near the operating point. Each stops a little short of it, because an")
out.append("* overshoot on REFGATE decays as slowly as the gate used to rise.")

def fingers(prefix, d, g, s, b, kind, w, l, count, note):
    for j in range(1, count + 1):
        out.append(mos(f"{prefix}{j}", d, g, s, b, kind, w, l, note if j == 1 else f"see {prefix}1"))

out.append("* REFERENCE BOOST")
out.append(mos("XMBA", "RSENSE", "COPYGATE", "VDD", "VDD", "p", 4, 20, "alike to XMPC1, a third of the reference"))
for j in range(1, 5):
    note = "B finger, four sink what XMBA sources at the reference density" if j == 1 else f"sense finger {j} of 4"
    out.append(mos(f"XMBS{j}", "RSENSE", "REFGATE", "VSS", "VSS", "n", 2, 20, note))
out.append(mos("XMBSM", "RSENSE", "REFGATE", "VSS", "VSS", "n", 0.5, 20, "about 6% more sink, so the boost ends about 2 mV low"))
out.append(mos("XMBD", "RSENSE", "RSENSE", "VSS", "VSS", "n", 1, 0.5, "takes the shortfall; small, for a fast sense node"))
fingers("XMBO", "BOOSTG", "RSENSE", "VSS", "VSS", "n", 1, 0.5, 6, "copies of XMBD, units because w sets the ratio poorly here")
out.append("* The bleed holds BOOSTG at VDD against the leakage of XMBO, which XMBQ would otherwise")
out.append("* copy into REFGATE.")
out.append(mos("XMBL1", "BLEED1", "COPYGATE", "VDD", "VDD", "p", 1, 20, "bleed, a stack of four near 0.07 nA"))
out.append(mos("XMBL2", "BLEED2", "COPYGATE", "BLEED1", "VDD", "p", 1, 20, "see XMBL1"))
out.append(mos("XMBL3", "BLEED3", "COPYGATE", "BLEED2", "VDD", "p", 1, 20, "see XMBL1"))
out.append(mos("XMBL4", "BOOSTG", "COPYGATE", "BLEED3", "VDD", "p", 1, 20, "see XMBL1"))
out.append(mos("XMBP", "BOOSTG", "BOOSTG", "VDD", "VDD", "p", 1, 0.5, "pfet diode"))
fingers("XMBQ", "REFGATE", "BOOSTG", "VDD", "VDD", "p", 1, 0.5, 4, "24 times the shortfall, about 25 nA at most")
out.append("")

def pulldown(tag, node, senses, sink, scale, copies, reason):
    sense, boost = f"{tag}SENSE", f"{tag}BOOST"
    out.append(f"* {node} BOOST")
    out.append(f"* {reason}")
    fingers(f"XM{tag}S", sense, node, "VDD", "VDD", "p", 4, 20, senses, f"sense finger, alike to the {node} fingers")
    out.extend(sink)
    out.append(mos(f"XM{tag}D", sense, sense, "VDD", "VDD", "p", 1, 0.5, "takes the shortfall"))
    fingers(f"XM{tag}O", boost, sense, "VDD", "VDD", "p", 1, 0.5, scale, "copies of the shortfall")
    out.append(mos(f"XM{tag}E", boost, boost, "VSS", "VSS", "n", 1, 1, "nfet diode"))
    out.append(mos(f"XM{tag}L", boost, "INGATE", "VSS", "VSS", "n", 0.5, 20, "bleed, holds the sinks off once settled"))
    fingers(f"XM{tag}F", node, boost, "VSS", "VSS", "n", 1, 1, copies, f"pulls {node} down, l=1 for low leakage")
    out.append("")

pulldown("C", "COPYGATE", 2,
         [mos("XMCN", "CSENSE", "INGATE", "VSS", "VSS", "n", 0.5, 20, "0.55 nA, a quarter of what the sense fingers carry once settled")],
         4, 8, "The boost ends about 50 mV above the operating point, because an undershoot here would overdrive REFGATE.")
pulldown("O", "OUTGATE", 1,
         [mos("XMON", "OSENSE", "INGATE", "VSS", "VSS", "n", 1, 20, "1.1 nA, a quarter of an output finger at code 0")],
         8, 8, "An undershoot here only costs a few us, so the margin is set for code 0 alone.")

out.append("* PARKING")
out.append("* With EN low every gate is held off. The reference pulldowns are long so that they leak")
out.append("* little into the 3 nA reference at 70 C.")
out.append(mos("XMKT", "INTOP", "ENB", "VSS", "VSS", "n", 0.42, 1, "small, static"))
out.append(mos("XMKG", "INGATE", "ENB", "VSS", "VSS", "n", 0.42, 1, "small, static"))
out.append(mos("XMKR", "REFTOP", "ENB", "VSS", "VSS", "n", 0.42, 4, "long for low leakage"))
out.append(mos("XMKS", "REFGATE", "ENB", "VSS", "VSS", "n", 0.42, 4, "long for low leakage"))
out.append(mos("XMKC", "COPYGATE", "ENH", "VDD", "VDD", "p", 0.42, 4, "long for low leakage"))
out.append(mos("XMKO", "OUTGATE", "ENH", "VDD", "VDD", "p", 0.42, 1, "small, static"))
out.append(mos("XMKRS", "RSENSE", "ENB", "VSS", "VSS", "n", 0.42, 1, "small, static"))
out.append(mos("XMKCS", "CSENSE", "ENH", "VDD", "VDD", "p", 0.42, 1, "small, static"))
out.append(mos("XMKCB", "CBOOST", "ENB", "VSS", "VSS", "n", 0.42, 1, "small, static"))
out.append(mos("XMKOS", "OSENSE", "ENH", "VDD", "VDD", "p", 0.42, 1, "small, static"))
out.append(mos("XMKOB", "OBOOST", "ENB", "VSS", "VSS", "n", 0.42, 1, "small, static"))
out.append("")

out.append("* WIRE LOADS (estimate, delete once drawn)")
loads = [("ENB", 5), ("ENH", 5)]
for k in range(6, -1, -1):
    loads += [(f"T{k}B", 2), (f"T{k}H", 2)]
loads += [("HALFB", 2), ("HALFH", 2)]
loads += [("INTOP", 10), ("INGATE", 40), ("FIXBOT", 5), ("COPYBOT", 2), ("COPYGATE", 10),
          ("REFTOP", 5), ("REFGATE", 40), ("B0MID", 2)]
for k in range(6, -1, -1):
    loads.append((f"B{k}BOT", max(2, 2 ** k // 4 * 2) if k > 0 else 2))
loads += [("BHBOT", 2), ("BHMID", 1)]
loads += [("DACBOT", 20), ("DUMP", 20), ("OUTGATE", 30)]
loads += [("RSENSE", 3), ("BOOSTG", 3), ("BLEED1", 1), ("BLEED2", 1), ("BLEED3", 1),
          ("CSENSE", 3), ("CBOOST", 3), ("OSENSE", 3), ("OBOOST", 3)]
for net, c in loads:
    out.append(f"CW{net} {net} VSS {c}f")
out.append(".ends trim")
Path(__file__).with_suffix(".spice").write_text("\n".join(out) + "\n")
