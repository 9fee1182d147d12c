"""Summer, comparator and ladder schematics"""

from pathlib import Path

from quantizer_lib import Sch

OUT = str(Path(__file__).resolve().parents[2] / "cells") + "/"

P = {'sum_w1': '4u', 'sum_w0': '2u', 'sum_wt': '2u', 'sum_wire': '10f', 'cunit': '5.72u', 'cmp_wi': '4u', 'cmp_li': '0.45u', 'cmp_wr': '2u', 'cref': '4.8u', 'cmp_wt': '4u', 'cmp_wn': '2u', 'cmp_wp': '2u', 'cmp_wrs': '1u', 'lad_w': '1u', 'lad_l': [['18.833u', '18.833u', '18.833u'], ['2.763u'], ['2.855u'], ['2.763u'], ['20.646u', '20.646u'], ['15.206u']], 'lad_c': '18.3u', 'lad_cv': '25.8u', 'cmp_wbp': '0.3u', 'cmp_wbn': '1u', 'lad_a': 0.0297, 'lad_b': 0.0101}

def tg(s, name, x, y, a, b, clk, clkb, w, ln='0.5u', lp='0.3u'):
    s.dev('nmos', 'MN' + name, x, y, dict(D=a, S=b, G=clk, B='VSS'), w=w, l=ln)
    s.dev('pmos', 'MP' + name, x + 120, y, dict(S=a, D=b, G=clkb, B='VDD'), w=w, l=lp)

# ---------------- summer ----------------
def summer():
    s = Sch()
    for i, (k, n) in enumerate([('ipin', 'INP'), ('ipin', 'INN'), ('ipin', 'X1P'), ('ipin', 'X1N'),
                                ('ipin', 'X2P'), ('ipin', 'X2N'), ('ipin', 'VCM'), ('ipin', 'PH1'),
                                ('ipin', 'PH1B'), ('ipin', 'PH2'), ('ipin', 'PH2B'), ('ipin', 'PH2E'),
                                ('ipin', 'PH2EB'), ('opin', 'SUMP'), ('opin', 'SUMN'), ('iopin', 'VDD'),
                                ('iopin', 'VSS')]):
        s.port(k, n, -400, -1400 + 40 * i)
    s.text(-420, -1480, 'Capacitive feed-forward summer', 0.4)
    w1, w0 = P['sum_w1'], P['sum_w0']
    cu = P['cunit']
    y0 = -1400
    for side, sp in (('P', 0), ('N', 1)):
        yb = y0 + sp * 900
        branches = [('0', 'IN' + side, 1, w0), ('1', 'X1' + side, 4, w1), ('2', 'X2' + side, 1, w0)]
        for j, (tag, src, nunits, w) in enumerate(branches):
            y = yb + j * 250
            bot = 'B%s%s' % (tag, side)
            tg(s, 'S%s%s' % (tag, side), 0, y, src, bot, 'PH2B', 'PH2', w)
            tg(s, 'R%s%s' % (tag, side), 300, y, 'VCM', bot, 'PH2', 'PH2B', w)
            for u in range(nunits):
                s.dev('cap', 'C%s%s%d' % (tag, side, u), 600 + 80 * u, y, dict(c0='SUM' + side, c1=bot),
                      w=cu, l=cu)
            s.dev('cpar', 'CW%s%s' % (tag, side), 950, y, dict(c0=bot, c1='VSS'), C='2f')
        y = yb + 750
        tg(s, 'T' + side, 0, y, 'VCM', 'SUM' + side, 'PH2E', 'PH2EB', P['sum_wt'])
        s.dev('cpar', 'CWS' + side, 950, y, dict(c0='SUM' + side, c1='VSS'), C=P['sum_wire'])
    s.text(-20, -1460, 'Input and feedback switches: N L=0.5u, P L=0.3u, lowest on-resistance at 0.6 V at ss_cold 1.08 V')
    s.text(-20, -1440, 'X1 switches W=%s (about 5 kOhm at 0.6 V, ss_cold), others W=%s' % (w1, w0))
    s.text(560, -1460, 'C0 = C2 = one %sum unit (50 fF), C1 = four units' % cu[:-2])
    s.text(900, -1460, 'Summing node wire to four comparators')
    s.text(1100, -700, 'Top plate reset on the early phase, so it opens before the bottom plates move')
    s.text(1100, -680, 'Input switches close whenever PH2 is low, not only in PH1: the bottom plates stay driven through')
    s.text(1100, -660, 'the decision, so comparator kickback goes to the sources instead of a floating node')
    s.text(1100, -640, 'PH1 and PH1B are not used inside')
    s.write(OUT + 'summer.sch'); s.write_sym(OUT + 'summer.sym', 'summer')

# ---------------- comparator ----------------
def comparator():
    s = Sch()
    for i, (k, n) in enumerate([('ipin', 'INP'), ('ipin', 'INN'), ('ipin', 'REFP'), ('ipin', 'REFN'),
                                ('ipin', 'LATCH'), ('ipin', 'PH1'), ('ipin', 'PH1B'), ('opin', 'OUT'),
                                ('iopin', 'VDD'), ('iopin', 'VSS')]):
        s.port(k, n, -700, -800 + 40 * i)
    s.text(-720, -880, 'StrongARM comparator with reference pair', 0.4)
    wi, li = P['cmp_wi'], P['cmp_li']
    # reference sampling
    tg(s, 'RP', -500, -300, 'REFP', 'RGP', 'PH1', 'PH1B', P['cmp_wr'])
    tg(s, 'RN', -500, -100, 'REFN', 'RGN', 'PH1', 'PH1B', P['cmp_wr'])
    s.dev('cap', 'CRP', -250, -300, dict(c0='RGP', c1='VSS'), w=P['cref'], l=P['cref'])
    s.dev('cap', 'CRN', -250, -100, dict(c0='RGN', c1='VSS'), w=P['cref'], l=P['cref'])
    s.text(-520, -380, 'Reference held on a floating 35 fF MIM, sized in the thresholds testbench so both pairs see similar kickback')
    # input pairs
    s.dev('nmos', 'M1', 0, 0, dict(D='DA', G='INP', S='TAIL', B='VSS'), w=wi, l=li)
    s.dev('nmos', 'M3', 120, 0, dict(D='DA', G='RGN', S='TAIL', B='VSS'), w=wi, l=li)
    s.dev('nmos', 'M4', 360, 0, dict(D='DB', G='RGP', S='TAIL', B='VSS'), w=wi, l=li)
    s.dev('nmos', 'M2', 480, 0, dict(D='DB', G='INN', S='TAIL', B='VSS'), w=wi, l=li)
    s.text(0, 50, 'Input devices W*L = %.2f um2 each for offset; one instance per device' % (float(wi[:-1]) * float(li[:-1])))
    s.dev('nmos', 'MT', 240, 120, dict(D='TAIL', G='LATCH', S='VSS', B='VSS'), w=P['cmp_wt'], l='0.13u')
    # latch
    s.dev('nmos', 'M5', 100, -150, dict(D='XA', G='XB', S='DA', B='VSS'), w=P['cmp_wn'], l='0.13u')
    s.dev('nmos', 'M6', 380, -150, dict(D='XB', G='XA', S='DB', B='VSS'), w=P['cmp_wn'], l='0.13u')
    s.dev('pmos', 'M7', 100, -300, dict(S='VDD', G='XB', D='XA', B='VDD'), w=P['cmp_wp'], l='0.13u')
    s.dev('pmos', 'M8', 380, -300, dict(S='VDD', G='XA', D='XB', B='VDD'), w=P['cmp_wp'], l='0.13u')
    # reset
    for j, n in enumerate(['XA', 'DA', 'DB', 'XB']):
        s.dev('pmos', 'MR%d' % (j + 1), -20 + 180 * j, -450, dict(S='VDD', G='LATCH', D=n, B='VDD'),
              w=P['cmp_wrs'], l='0.13u')
    for j, n in enumerate(['XA', 'XB', 'DA', 'DB', 'TAIL', 'RGP', 'RGN']):
        s.dev('cpar', 'CW%d' % j, 700 + 60 * j, -300, dict(c0=n, c1='VSS'), C='2f')
    s.dev('cpar', 'CWL', 1120, -300, dict(c0='LATCH', c1='VSS'), C='3f')
    s.dev('cpar', 'CWO', 1180, -300, dict(c0='OUT', c1='VSS'), C='3f')
    # output buffers and SR latch
    s.dev('pmos', 'MBPA', 700, -120, dict(S='VDD', G='XA', D='SA', B='VDD'), w=P['cmp_wbp'], l='0.13u')
    s.dev('nmos', 'MBNA', 700, -20, dict(D='SA', G='XA', S='VSS', B='VSS'), w=P['cmp_wbn'], l='0.13u')
    s.dev('pmos', 'MBPB', 700, 120, dict(S='VDD', G='XB', D='SB', B='VDD'), w=P['cmp_wbp'], l='0.13u')
    s.dev('nmos', 'MBNB', 700, 220, dict(D='SB', G='XB', S='VSS', B='VSS'), w=P['cmp_wbn'], l='0.13u')
    s.text(560, -200, 'Skewed inverters (strong NMOS, weak PMOS) load XA and XB alike in either latch state')
    s.text(560, -180, 'and ignore the common-mode dip before regeneration')
    s.dev('nor2', 'x1', 1000, -60, dict(A='SB', B='QB', Y='OUT'))
    s.dev('nor2', 'x2', 1000, 160, dict(A='SA', B='OUT', Y='QB'))
    s.dev('cpar', 'CWSA', 1180, -120, dict(c0='SA', c1='VSS'), C='1f')
    s.dev('cpar', 'CWSB', 1240, -120, dict(c0='SB', c1='VSS'), C='1f')
    s.write(OUT + 'comparator.sch'); s.write_sym(OUT + 'comparator.sym', 'comparator')

# ---------------- ladder ----------------
def ladder():
    s = Sch()
    for i, (k, n) in enumerate([('ipin', 'VREFP'), ('ipin', 'VREFN'), ('opin', 'T1'), ('opin', 'T2'),
                                ('opin', 'T3'), ('opin', 'T4'), ('opin', 'VCMI'), ('iopin', 'VSS')]):
        s.port(k, n, -400, -800 + 40 * i)
    s.text(-420, -880, 'Reference ladder', 0.4)
    nodes = ['VREFP', 'T1', 'T2', 'T3', 'T4', 'VCMI', 'VREFN']
    y = -800
    for seg, pieces in enumerate(P['lad_l']):
        a, b = nodes[seg], nodes[seg + 1]
        for j, l in enumerate(pieces):
            top = a if j == 0 else '%s_%d' % (a, j)
            bot = b if j == len(pieces) - 1 else '%s_%d' % (a, j + 1)
            s.dev('res', 'R%d%d' % (seg + 1, j + 1), 0, y, dict(P=top, M=bot), w=P['lad_w'], l=l)
            y += 100
        if b.startswith('T') or b == 'VCMI':
            c = P['lad_cv'] if b == 'VCMI' else P['lad_c']
            s.dev('cap', 'CD' + b, 200, y - 50, dict(c0=b, c1='VSS'), w=c, l=c)
    s.text(60, -860, 'rppd W=%s, lengths set the taps from the measured thresholds; body to VSS' % P['lad_w'])
    s.text(260, -860, 'Tap decoupling >= 0.5 pF MIM')
    s.write(OUT + 'ladder.sch'); s.write_sym(OUT + 'ladder.sym', 'ladder')

summer(); comparator(); ladder()
