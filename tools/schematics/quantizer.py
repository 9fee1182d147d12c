"""Summer, comparator and ladder schematics"""

from schematic import Sheet, ports

P = {
    'sum_w1': '4u', 'sum_w0': '2u', 'sum_wt': '2u', 'sum_wire': '10f', 'cunit': '5.72u',
    'cmp_wi': '4u', 'cmp_li': '0.45u', 'cmp_wr': '2u', 'cref': '4.8u', 'cmp_wt': '4u', 'cmp_wn': '2u', 'cmp_wp': '2u',
    'cmp_wrs': '1u', 'cmp_wbp': '0.3u', 'cmp_wbn': '1u',
    'lad_w': '1u',
    'lad_l': [['18.833u', '18.833u', '18.833u'], ['2.763u'], ['2.855u'], ['2.763u'], ['20.646u', '20.646u'],
              ['15.206u']],
    'lad_c': '18.3u', 'lad_cv': '25.8u',
}


def switch(sheet, name, x, y, a, b, clock, clock_bar, w):
    sheet.transmission_gate(("MN" + name, "MP" + name), x, y, a, b, (clock, clock_bar), ((w, "0.5u"), (w, "0.3u")))


def summer():
    pins = (ports("in", "INP INN X1P X1N X2P X2N VCM PH1 PH1B PH2 PH2B PH2E PH2EB") + ports("out", "SUMP SUMN")
            + ports("inout", "VDD VSS"))
    sheet = Sheet(__file__, "Capacitive feed-forward summer", pins, -400, -1400)
    w1, w0, unit = P['sum_w1'], P['sum_w0'], P['cunit']

    # draw the three branches of each half
    for side, offset in (('P', 0), ('N', 900)):
        top = -1400 + offset
        branches = [('0', 'IN' + side, 1, w0), ('1', 'X1' + side, 4, w1), ('2', 'X2' + side, 1, w0)]
        for j, (tag, source, units, w) in enumerate(branches):
            y = top + 250 * j
            bottom = f'B{tag}{side}'
            switch(sheet, f'S{tag}{side}', 0, y, source, bottom, 'PH2B', 'PH2', w)
            switch(sheet, f'R{tag}{side}', 300, y, 'VCM', bottom, 'PH2', 'PH2B', w)
            for u in range(units):
                sheet.mim(f'C{tag}{side}{u}', 600 + 80 * u, y, 'SUM' + side, bottom, unit)
            sheet.wire_load(f'CW{tag}{side}', 950, y, bottom, '2f')

        # reset the top plate and load the summing node
        y = top + 750
        switch(sheet, 'T' + side, 0, y, 'VCM', 'SUM' + side, 'PH2E', 'PH2EB', P['sum_wt'])
        sheet.wire_load('CWS' + side, 950, y, 'SUM' + side, P['sum_wire'])

    # explain the sizing
    sheet.text('Input and feedback switches: N L=0.5u, P L=0.3u, lowest on-resistance at 0.6 V at ss_cold 1.08 V',
               -20, -1520)
    sheet.text(f'X1 switches W={w1} (about 5 kOhm at 0.6 V, ss_cold), others W={w0}', -20, -1490)
    sheet.text(f'C0 = C2 = one {unit[:-2]}um unit (50 fF), C1 = four units', 560, -1460)
    sheet.text('Summing node wire to four comparators', 900, -1490)
    sheet.text('Top plate reset on the early phase, so it opens before the bottom plates move', 1100, -700)
    sheet.text('Input switches close whenever PH2 is low, not only in PH1: the bottom plates stay driven through',
               1100, -670)
    sheet.text('the decision, so comparator kickback goes to the sources instead of a floating node', 1100, -640)
    sheet.text('PH1 and PH1B are not used inside', 1100, -610)

    sheet.save('summer')


def comparator():
    pins = ports("in", "INP INN REFP REFN LATCH PH1 PH1B") + ports("out", "OUT") + ports("inout", "VDD VSS")
    sheet = Sheet(__file__, "StrongARM comparator with reference pair", pins, -700, -800)
    wi, li = P['cmp_wi'], P['cmp_li']

    # sample the references
    switch(sheet, 'RP', -500, -300, 'REFP', 'RGP', 'PH1', 'PH1B', P['cmp_wr'])
    switch(sheet, 'RN', -500, -100, 'REFN', 'RGN', 'PH1', 'PH1B', P['cmp_wr'])
    sheet.mim('CRP', -250, -300, 'RGP', 'VSS', P['cref'])
    sheet.mim('CRN', -250, -100, 'RGN', 'VSS', P['cref'])
    sheet.text('Reference held on a floating 35 fF MIM, sized in the thresholds testbench '
               'so both pairs see similar kickback', -520, -380)

    # draw the input pairs
    sheet.mos('nmos', 'M1', 0, 0, 'DA INP TAIL VSS', wi, li)
    sheet.mos('nmos', 'M3', 120, 0, 'DA RGN TAIL VSS', wi, li)
    sheet.mos('nmos', 'M4', 360, 0, 'DB RGP TAIL VSS', wi, li)
    sheet.mos('nmos', 'M2', 480, 0, 'DB INN TAIL VSS', wi, li)
    area = float(wi[:-1]) * float(li[:-1])
    sheet.text(f'Input devices W*L = {area:.2f} um2 each for offset; one instance per device', 0, 50)
    sheet.mos('nmos', 'MT', 240, 120, 'TAIL LATCH VSS VSS', P['cmp_wt'], '0.13u')

    # draw the latch
    sheet.mos('nmos', 'M5', 100, -150, 'XA XB DA VSS', P['cmp_wn'], '0.13u')
    sheet.mos('nmos', 'M6', 380, -150, 'XB XA DB VSS', P['cmp_wn'], '0.13u')
    sheet.mos('pmos', 'M7', 100, -300, 'XA XB VDD VDD', P['cmp_wp'], '0.13u')
    sheet.mos('pmos', 'M8', 380, -300, 'XB XA VDD VDD', P['cmp_wp'], '0.13u')

    # reset the internal nodes
    for j, net in enumerate(['XA', 'DA', 'DB', 'XB']):
        sheet.mos('pmos', f'MR{j + 1}', -20 + 180 * j, -450, f'{net} LATCH VDD VDD', P['cmp_wrs'], '0.13u')

    # add the wire loads
    sheet.wire_loads([(net, '2f') for net in ['XA', 'XB', 'DA', 'DB', 'TAIL', 'RGP', 'RGN']], 700, -300)
    sheet.wire_load('CWL', 1260, -300, 'LATCH', '3f')
    sheet.wire_load('CWO', 1340, -300, 'OUT', '3f')

    # buffer the outputs into the SR latch
    sheet.mos('pmos', 'MBPA', 700, -120, 'SA XA VDD VDD', P['cmp_wbp'], '0.13u')
    sheet.mos('nmos', 'MBNA', 700, -20, 'SA XA VSS VSS', P['cmp_wbn'], '0.13u')
    sheet.mos('pmos', 'MBPB', 700, 120, 'SB XB VDD VDD', P['cmp_wbp'], '0.13u')
    sheet.mos('nmos', 'MBNB', 700, 220, 'SB XB VSS VSS', P['cmp_wbn'], '0.13u')
    sheet.text('Skewed inverters (strong NMOS, weak PMOS) load XA and XB alike in either latch state', 560, -200)
    sheet.text('and ignore the common-mode dip before regeneration', 560, -170)
    sheet.cell('nor2_1', 'x1', 1000, -60, {'A': 'SB', 'B': 'QB', 'Y': 'OUT'})
    sheet.cell('nor2_1', 'x2', 1000, 160, {'A': 'SA', 'B': 'OUT', 'Y': 'QB'})
    sheet.wire_load('CWSA', 1180, -120, 'SA', '1f')
    sheet.wire_load('CWSB', 1260, -120, 'SB', '1f')

    sheet.save('comparator')


def ladder():
    pins = ports("in", "VREFP VREFN") + ports("out", "T1 T2 T3 T4 VCMI") + ports("inout", "VSS")
    sheet = Sheet(__file__, "Reference ladder", pins, -400, -800)
    nodes = ['VREFP', 'T1', 'T2', 'T3', 'T4', 'VCMI', 'VREFN']

    # draw each segment as its pieces and decouple every tap
    y = -800
    for segment, pieces in enumerate(P['lad_l']):
        a, b = nodes[segment], nodes[segment + 1]
        for j, length in enumerate(pieces):
            top = a if j == 0 else f'{a}_{j}'
            bottom = b if j == len(pieces) - 1 else f'{a}_{j + 1}'
            sheet.rppd(f'R{segment + 1}{j + 1}', 0, y, top, bottom, P['lad_w'], length)
            y += 100
        if b.startswith('T') or b == 'VCMI':
            side = P['lad_cv'] if b == 'VCMI' else P['lad_c']
            sheet.mim('CD' + b, 200, y - 50, b, 'VSS', side)

    sheet.text(f'rppd W={P["lad_w"]}, lengths set the taps from the measured thresholds; body to VSS', 60, -900)
    sheet.text('Tap decoupling >= 0.5 pF MIM', 60, -870)

    sheet.save('ladder')


summer()
comparator()
ladder()
