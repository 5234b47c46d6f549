#!/usr/bin/env python3
# ==============================================================================
#  section_variants.py  structure variants of atten_8 on terms_8
# ==============================================================================
#
# Each variant replaces the atten_8 subcircuit in copies of the run folders of
# make section-terms CELL=8 VIEW=schematic and is run at every case there.
# The wiring of the drawn cell before the change (make section-wiring) is
# added as lumped parts, so the variants are judged as drawn. The variants
# keep the sizes they were tried with and are not re-centred, so their
# spreads compare and their centre values do not.

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SRC = os.path.join(ROOT, 'build/records/terms_8_schematic/spec/terms_8')
OUT = os.path.join(ROOT, 'build/records/section_variants')
CASES = 'tt ss_cold ss_hot ff_hot ff_cold ss_hot_plow ff_cold_phigh ff_hot_lowv ss_cold_plow ff_hot_phigh ff_cold_lowv ss_hot_highv_plow'.split()
PORTS = 'a b vc vcn vdd vss b1 b2a b2b b3 bpa bpb dnw'

def nfet(name, d, g, s, b, w, nf):
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf={nf} "
            f"ad={{int(({nf}+1)/2)*{w}/{nf}*0.29}} as={{int(({nf}+2)/2)*{w}/{nf}*0.29}} "
            f"pd={{2*int(({nf}+1)/2)*({w}/{nf}+0.29)}} ps={{2*int(({nf}+2)/2)*({w}/{nf}+0.29)}} "
            f"nrd={{0.29/{w}}} nrs={{0.29/{w}}} sa=0 sb=0 sd=0\n")

def res(name, p, n, l, w=5.73):
    return f"X{name} {p} {n} vss sky130_fd_pr__res_high_po W={w} L={l}\n"

def section(v):
    s = f".subckt atten_8 {PORTS}\n"
    series = v.get('ms3')
    na = 'na' if series else 'm'
    nb = 'nb' if series else 'm'
    for i in range(v['r1n']):
        s += res(f"R1A{i}", 'a', na, v['r1l']) + res(f"R1B{i}", nb, 'b', v['r1l'])
    if series:
        w, nf = series
        s += nfet('MS3A', 'na', 'g3', 'm', 'b3', w, nf) + nfet('MS3B', 'm', 'g3', 'nb', 'b3', w, nf)
        s += res('RG3', 'g3', 'vdd', 20.56, 0.35) + res('RB3', 'vss', 'b3', 20.56, 0.35)
    else:
        s += res('RB3', 'vss', 'b3', 20.56, 0.35)
    # MS1 with its strap resistance at port a
    s += f"Rwire1 a a1 {v['rms1']}\n" + nfet('MS1', 'a1', 'g1', 'b', 'b1', v['ms1'][0], v['ms1'][1])
    s += res('RG1', 'vcn', 'g1', 2.25, 0.35) + res('RB1', 'vss', 'b1', 20.56, 0.35)
    s += f"Cwire1 a b {v['cw1']}\n"
    if v.get('cb'):
        s += f"XCB a b sky130_fd_pr__cap_mim_m3_1 W={v['cb']} L={v['cb']}\n"
    for i in range(v['r2n']):
        s += res(f"R2{i}", 'x', 'm', v['r2l'])
    s += f"XCC m x sky130_fd_pr__cap_mim_m3_1 W={v['cc']} L={v['cc']}\n"
    if v.get('ms4'):
        w, nf = v['ms4']
        s += nfet('MS4', 'm', 'g4', 'x', 'b3', w, nf) + res('RG4', 'vcn', 'g4', 2.25, 0.35)
    w, nf = v['ms2']
    s += nfet('MS2A', 'x', 'g2a', 'y', 'b2a', w, nf) + nfet('MS2B', 'y', 'g2b', 'sw', 'b2b', w, nf)
    s += f"Rwire2 sw vss {v['rsh']}\n"
    s += res('RG2A', 'vc', 'g2a', 2.25, 0.35) + res('RG2B', 'vc', 'g2b', 2.25, 0.35)
    s += res('RB2A', 'vss', 'b2a', 20.56, 0.35) + res('RB2B', 'vss', 'b2b', 20.56, 0.35)
    s += res('RM', 'vss', 'y', 20.56, 0.35) + res('RDNW', 'dnw', 'vdd', 26.8, 0.35)
    if v.get('port'):
        (cw, cnf), (pw, pnf) = v['port']
        for p, q, b in (('a', 'pa', 'bpa'), ('b', 'pb', 'bpb')):
            s += nfet('MC' + p, p, 'gm' + p, q, b, cw, cnf) + res('RGM' + p, 'gm' + p, 'vss', 20.56, 0.35)
            s += nfet('MP' + p, q, 'gp' + p, 'vss', b, pw, pnf) + res('RGP' + p, 'gp' + p, 'vc', 2.25, 0.35)
            s += res('RBP' + p, 'vss', b, 20.56, 0.35)
    else:
        s += res('RBPa', 'vss', 'bpa', 20.56, 0.35) + res('RBPb', 'vss', 'bpb', 20.56, 0.35)
    return s + ".ends atten_8\n"

# Wiring and variants
WIRE = dict(rms1=1.9, cw1='66.7f', rsh=3.10)

# Sheet before the change, and the sheet now
OLD = dict(r1n=6, r1l=0.94, ms1=(400, 8), r2n=4, r2l=1.5, cc=18.26, ms2=(640, 8), **WIRE)
NEW = dict(r1n=5, r1l=0.738, ms1=(160, 4), r2n=3, r2l=0.602, cc=4.35, ms2=(240, 4),
           ms3=(150, 2), port=((525, 8), (100, 2)), **WIRE)
VARIANTS = {
    'base': OLD,
    'series': dict(OLD, ms3=(150, 2), r1l=0.80),
    'bridge': dict(OLD, cb=7.0),
    'moscap': dict(OLD, ms4=(100, 2)),
    'port': dict(OLD, ms1=(160, 4), ms2=(240, 4), r2n=3, r2l=0.80, cc=4.35, port=((525, 8), (100, 2))),
    'chosen': NEW,
}

# Runs
def run(variant, case):
    d = f"{OUT}/{variant}/spec/terms_8/{case}"
    os.makedirs(d, exist_ok=True)
    shutil.copy(f"{SRC}/{case}/run.sp", d)
    cells = open(f"{SRC}/{case}/cells.spice").read()
    cells = re.sub(r"\.subckt atten_8 .*?\.ends atten_8\n", lambda m: section(VARIANTS[variant]), cells, flags=re.S)
    open(f"{d}/cells.spice", 'w').write(cells)
    r = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS='1'))
    open(f"{d}/run.log", 'w').write(r.stdout + r.stderr)
    return variant, case, r.returncode

names = sys.argv[1:] or list(VARIANTS)
if not os.path.isdir(SRC):
    sys.exit(f"no run folders in {SRC}: run make section-terms CELL=8 VIEW=schematic first")
with ThreadPoolExecutor(int(os.environ.get('JOBS', '2'))) as pool:
    for v, c, rc in pool.map(lambda vc: run(*vc), [(v, c) for v in names for c in CASES]):
        if rc:
            sys.exit(f"ngspice failed for {v} at {c} (exit {rc})")

# Table
WANTED = [f"{q}_{f}ghz" for f in (1, 2, 3) for q in
          ('step_db', 'phase_deg', 'il_ref_db', 's11_ref_db', 's11_att_db', 's22_ref_db', 's22_att_db')]


def figs(path):
    out = {}
    for line in open(path):
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    missing = [name for name in WANTED if name not in out]
    if missing:
        sys.exit(f"{path}: no {' '.join(missing)}")
    return out

print('| Variant | Step spread 1/2/3 GHz (dB) | Phase spread 1/2/3 GHz (deg) | Step tt 2 GHz (dB) | Phase tt 3 GHz (deg) | Worst reference loss 2 GHz (dB) | Worst match 3 GHz (dB) |')
print('|---------|---|---|---|---|---|---|')
for v in names:
    F = {c: figs(f"{OUT}/{v}/spec/terms_8/{c}/run.log") for c in CASES}
    row = []
    for q in ('step_db', 'phase_deg'):
        for f in (1, 2, 3):
            vals = [F[c][f"{q}_{f}ghz"] for c in CASES]
            row.append(max(vals) - min(vals))
    il = max(F[c]['il_ref_db_2ghz'] for c in CASES)
    match = max(F[c][f"{k}_3ghz"] for c in CASES for k in ('s11_ref_db', 's11_att_db', 's22_ref_db', 's22_att_db'))
    print(f"| {v} | " + ' / '.join(f"{x:.3f}" for x in row[:3]) + ' | ' + ' / '.join(f"{x:.2f}" for x in row[3:])
          + f" | {F['tt']['step_db_2ghz']:.3f} | {F['tt']['phase_deg_3ghz']:.2f} | {il:.3f} | {match:.2f} |")
