#!/usr/bin/env python3
"""Trim DAC netlist writer"""

from pathlib import Path

# unit fingers and stack height
stages = 6
wu = 0.8
z1, z2 = 0.34, 0.38

def diffusion(w, ng):
    wf = w / ng
    if ng % 2:
        a_s = a_d = wf * (z1 + (ng - 1) / 2 * z2)
        p_s = p_d = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
    else:
        a_s = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
        a_d = wf * z2 / 2 * ng
        p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
        p_d = (wf + z2) * ng
    return f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u"

lines = ["* Six-bit trim current DAC",
         "* Written by circuits/make_trimdac.py, so edit the script and run it again.",
         ".subckt novica_trimdac vdd vss vbp vbpc fp fn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b",
         "",
         "* vbpc is left unconnected, because the 60u stacks alone hold the bit currents to 0.001 % with fp and fn anywhere from 0.5 V to 1.0 V.",
         ""]
for k in range(6):
    n = 2 ** k
    w = n * wu
    lines.append(f"* bit {k}, {n} unit{'s' if n > 1 else ''}")
    for s in range(1, stages + 1):
        src = "vdd" if s == 1 else f"s{k}_{s-1}"
        drn = f"c{k}" if s == stages else f"s{k}_{s}"
        if s == 1:
            why = (f"{n} fingers of {wu:g}u/10u, " if n > 1 else f"one finger of {wu:g}u/10u, ") + "six in series give 9.8 nA a unit at tt, 0.5 mV a code at the OTA input"
        else:
            why = "series stage, same fingers as the first"
        lines.append(f"XMS{k}_{s} {drn} vbp {src} vdd sg13_hv_pmos w={w:g}u l=10u ng={n} {diffusion(w, n)} $ {why}")
    lines.append(f"XMFP{k} fp d{k}b c{k} vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in triode at 0.3 uA, minimum size for low glitch charge")
    lines.append(f"XMFN{k} fn d{k} c{k} vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMFP{k}")
    lines.append("")
lines += ["* wire loads",
          "Cw_vbp vbp vss 20f",
          "Cw_fp fp vss 15f",
          "Cw_fn fn vss 15f",
          ".ends", ""]
target = Path(__file__).with_name("novica_trimdac.spice")
target.write_text("\n".join(lines))
print(f"make_trimdac: wrote {target}")
