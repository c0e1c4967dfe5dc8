"""Writes benches/holdstep.sp: python3 -m gelhold.holdstep > benches/holdstep.sp."""
import math
PERIOD = 100e-9
FIRST = 50.45e-9   # nominal sampling instant of cycle 0 (PH1E falls 0.45 ns after CLK's 50 ns edge)
AMP = 0.4
TONE = 29 / 64 / PERIOD
LEVELS = (-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35)
MOTIONS = ('dc', 'rising', 'falling')
LEAD = 8
# fixed order: level index, motion
def order():
    holds = [(l, m) for l in range(8) for m in range(3)]
    # a fixed interleave so that each level follows different levels
    stride = 11
    return [holds[(i * stride) % 24] for i in range(24)]
def sequence():
    holds = order()
    lead = [holds[(i * 5 + 3) % 24] for i in range(LEAD)]
    return lead + holds
def pwl_points():
    omega = 2 * math.pi * TONE
    level, moving, phase = [], [], []
    for j, (li, mi) in enumerate(sequence()):
        L = LEVELS[li]; m = MOTIONS[mi]
        ts = FIRST + j * PERIOD
        if m == 'dc':
            lv, mv, th = L, 0.0, 0.0
        else:
            base = math.asin(L / AMP)
            th = base if m == 'rising' else math.pi - base
            lv, mv = 0.0, 1.0
            th = th - omega * ts
            th = (th + math.pi) % (2 * math.pi) - math.pi
        start = 0.0 if j == 0 else ts - 75e-9 + 0.1e-9
        end = ts + 25e-9 - 0.1e-9
        for t in (start, end):
            level.append((t, lv)); moving.append((t, mv)); phase.append((t, th))
    return level, moving, phase
def fmt(name, node, pts):
    body = ' '.join(f'{t*1e9:.2f}n {v:.9f}' for t, v in pts)
    return f'{name} {node} 0 PWL({body})'

DECK = """* gelhold holdstep: eight levels held from a still input and from the sine passing through them
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

* INPUT
* Each track sees either a still level or the 0.8 Vppd tone at 29/64 of 10 MS/s, phased to
* pass through the level at the sampling instant, rising or falling. The sources switch in the
* middle of each hold.
{sources}
BINP vinp 0 V = {{vdd/2}} + 0.5 * ((1 - v(moving)) * v(level) + v(moving) * 0.4 * sin(2 * pi * {tone:.6g} * time + v(phase)))
BINN vinn 0 V = {{vdd/2}} - 0.5 * ((1 - v(moving)) * v(level) + v(moving) * 0.4 * sin(2 * pi * {tone:.6g} * time + v(phase)))

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(ph2) v(xp) v(xn)
tran 0.1n 3.2u 0 0.5n
write holdstep.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(ph2) v(xp) v(xn)
.endc
.end"""

if __name__ == '__main__':
    level, moving, phase = pwl_points()
    sources = '\n'.join([fmt('VLEV', 'level', level), fmt('VMOV', 'moving', moving), fmt('VPHS', 'phase', phase)])
    print(DECK.format(sources=sources, tone=TONE))
