#!/usr/bin/env python3
"""Writes ip/kakvec_core.spice: python3 ip/gen_core.py > ip/kakvec_core.spice"""

P = dict(
    m1w=48, m1l=3.5,      # copy pair
    m11w=120, m11l=0.5,   # X-side pfet cascodes
    m22w=60, m22l=0.5,    # output pfet cascodes
    m33w=80, m33l=2,      # X-side nfet cascodes
    m44w=40, m44l=0.5,    # output nfet cascodes
    m3w=72, m3l=16,       # 15 uA sinks
    m4aw=68, m4bw=1,      # M4a from the bias, M4b from the CMFB
    m4bl=4,
    topw=4.9,             # replica of M1 in the pfet cascode bias
    botw=8,               # replica of M3 in the nfet cascode bias
    s1w=4, s2w=2,
    fnw=10, fpw=20,       # force switches
    ccw=16,               # Cc, always in
    rcl=300,              # Rc, w=0.69
    c1w=44,               # Miller cap added at gains 1 and 12
    rgl=40,               # its Rc, w=0.69
    ccmw=120, rcml=1,     # common-mode network on the R1 centre
    rzl=120, rzn=6,       # Rz segments, w=0.69
    czw=22,
    ldw=1, ldl=4,         # A_N loads
    lpw=4,                # A_P loads
    cbw=14,               # booster output caps
    runit_w=1.41, runit_l=4.76,
)

TSEL = ['tsel%d' % i for i in range(32)]
SELECTS = ['gsel1', 'gsel12', 'gsel20', 'gsel40'] + TSEL


def num(x):
    return ('%.3f' % x).rstrip('0').rstrip('.')


def fet(name, d, g, s, b, model, w, l, note=None):
    area = num(w * 0.29)
    perim = num(2 * (w + 0.29))
    line = 'X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s ad=%s as=%s pd=%s ps=%s' % (
        name, d, g, s, b, model, num(w), num(l), area, area, perim, perim)
    return line + ' $ ' + note if note else line


def res(name, a, b, w, l, note=None):
    line = 'X%s %s %s vssa sky130_fd_pr__res_high_po w=%s l=%s' % (name, a, b, num(w), num(l))
    return line + ' $ ' + note if note else line


def cap(name, a, b, w, l, note=None):
    line = 'X%s %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s' % (name, a, b, num(w), num(l))
    return line + ' $ ' + note if note else line


def passgate(name, a, b, en, enb, wn, wp, note=None):
    return [fet(name + 'n', a, en, b, 'vssa', 'nfet_01v8_lvt', wn, 0.15, note),
            fet(name + 'p', a, enb, b, 'vdda', 'pfet_01v8_lvt', wp, 0.35)]


def booster_swap(prefix, booster, source, gate, phases, body, model, length):
    """Sense switches from each cascode source into a booster, and pass gates from its output
    to the cascode gates, straight on c1 and crossed on c2."""
    out = []
    for s, o in (('l', 'r'), ('r', 'l')):
        out.append(fet(prefix + 'a' + s, 's' + booster + s, phases[0], source + s, body, model, 1, length))
        out.append(fet(prefix + 'b' + s, 's' + booster + s, phases[1], source + o, body, model, 1, length))
        out.extend(passgate(prefix + 'c' + s, 'g' + booster + s, gate + s, 'c1', 'c1b', 1, 2))
        out.extend(passgate(prefix + 'd' + s, 'g' + booster + s, gate + o, 'c2', 'c2b', 1, 2))
    return out


def string(prefix, a, b, n, note=None):
    out = []
    prev = a
    for i in range(n):
        nxt = b if i == n - 1 else '%s_%d' % (prefix, i + 1)
        out.append(res('%s_%d' % (prefix, i), prev, nxt, P['runit_w'], P['runit_l'],
                       note if i == 0 else None))
        prev = nxt
    return out


def boosters():
    L = []
    add = L.append
    add('.subckt kakvec_booster_n vdda vssa fb ref out bias')
    add(fet('m1', 'out', 'fb', 't', 'vssa', 'nfet_g5v0d10v5', 4, 1, 'thick oxide keeps it saturated'))
    add(fet('m2', 'd', 'ref', 't', 'vssa', 'nfet_g5v0d10v5', 4, 1))
    add(fet('m3', 'out', 'd', 'vdda', 'vdda', 'pfet_01v8_lvt', P['ldw'], P['ldl'], 'long load, diode level near the M22 gate'))
    add(fet('m4', 'd', 'd', 'vdda', 'vdda', 'pfet_01v8_lvt', P['ldw'], P['ldl']))
    add(cap('cb', 'out', 'vdda', P['cbw'], P['cbw'], 'sets the unity gain near 8 MHz'))
    add(fet('m5', 't', 'bias', 'vssa', 'vssa', 'nfet_01v8', P['m3w'] / 5, P['m3l'], '3 uA'))
    add('.ends kakvec_booster_n')
    add('')
    add('.subckt kakvec_booster_p vdda vssa fb ref out biasn biasp')
    add(fet('m6', 'vssa', 'fb', 'fs', 'vdda', 'pfet_01v8_lvt', 4, 1, 'level shift into the nfet pair'))
    add(fet('m7', 'fs', 'biasp', 'vdda', 'vdda', 'pfet_01v8', 4, 4, '1 uA'))
    add(fet('m1', 'out', 'fs', 't', 'vssa', 'nfet_01v8_lvt', 4, 1, 'saturated by the follower shift'))
    add(fet('m2', 'd', 'ref', 't', 'vssa', 'nfet_01v8_lvt', 4, 1))
    add(fet('m3', 'out', 'd', 'vdda', 'vdda', 'pfet_01v8_lvt', P['lpw'], P['ldl']))
    add(fet('m4', 'd', 'd', 'vdda', 'vdda', 'pfet_01v8_lvt', P['lpw'], P['ldl'], 'wide for pair headroom at ss_cold'))
    add(cap('cb', 'out', 'vssa', P['cbw'], P['cbw'], 'unity gain near 8 MHz'))
    add(fet('m5', 't', 'biasn', 'vssa', 'vssa', 'nfet_01v8', P['m3w'] / 5, P['m3l'], '3 uA'))
    add('.ends kakvec_booster_p')
    return L


def core():
    L = []
    add = L.append
    add('.subckt kakvec_core vdda vssa gl gr sl sr outp outn cm vcmfb ibn ibp c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40')
    add('+ ' + ' '.join(TSEL))
    add('')

    add('* BIAS INPUTS')
    add(fet('mnb', 'ibn', 'ibn', 'vssa', 'vssa', 'nfet_01v8', P['m3w'] / 3, P['m3l'], '5 uA, same density as M3'))
    add(fet('mpb', 'ibp', 'ibp', 'vdda', 'vdda', 'pfet_01v8', 20, 4, '5 uA, low overdrive for the A_P tails'))
    add('')

    add('* PFET CASCODE BIAS')
    add('* Mtop and Mcr replicate M1 and M11 at a sixth of the current, so the M1 drain tracks')
    add('* the gate level over corners and keeps M1 about 0.15 V out of triode.')
    add(fet('mtop', 'm1rep', 'vbpc', 'vdda', 'vdda', 'pfet_01v8_lvt', P['topw'], P['m1l'], 'narrower than the density match for M1 headroom'))
    add(fet('mcr', 'vbpc', 'vbpc', 'm1rep', 'm1rep', 'pfet_01v8_lvt', P['m11w'] / 6, P['m11l'], 'M11 at a sixth of the current'))
    add(fet('mcrs', 'vbpc', 'ibn', 'vssa', 'vssa', 'nfet_01v8', P['m3w'] / 6, P['m3l'], '2.5 uA'))
    add('')

    add('* NFET CASCODE BIAS AND VREFP')
    add('* The same replica on the n side puts vrefp on the M3 drain, so M4 sees the M3 drain voltage.')
    add(fet('mbot', 'vrefp', 'vbnc', 'vssa', 'vssa', 'nfet_01v8', P['botw'], P['m3l'], 'narrow for M3 headroom'))
    add(fet('mcn', 'vbnc', 'vbnc', 'vrefp', 'vrefp', 'nfet_01v8_lvt', P['m33w'] / 6, P['m33l'], 'M33 at a sixth of the current'))
    add(fet('mcns', 'vbnc', 'ibp', 'vdda', 'vdda', 'pfet_01v8', 10, 4, '2.5 uA'))
    add('')

    add('* A_P REFERENCE FOLLOWER')
    add(fet('mfr', 'vssa', 'vrefp', 'fref', 'vdda', 'pfet_01v8_lvt', 4, 1, 'shifts vrefp up into the nfet pairs'))
    add(fet('mfrs', 'fref', 'ibp', 'vdda', 'vdda', 'pfet_01v8', 4, 4, '1 uA'))
    add('')

    for s in 'lr':
        S = s.upper()
        add('* %s SIDE, X BRANCH' % S)
        if s == 'l':
            add('* M1 and M2 run at twice the W/L of the 34/4.9 cut at the same gate area. The lower')
            add('* vdsat lifts the M1 drain and the M22 sources by 0.11 V at ss and 85 C, where the')
            add('* top of the Z swing (0.6 V out plus the unchopped offset) otherwise put M22 in triode.')
        add(fet('m1' + s, 'm1d' + s, 'g' + s, 'vdda', 'vdda', 'pfet_01v8_lvt', P['m1w'], P['m1l'], 'W/L 13.7 for Z headroom at 1.62 V'))
        add(fet('mdp' + s, 'm1d' + s, 'vssa', 'cs' + s, 'vdda', 'pfet_01v8_lvt', P['s1w'], 0.35, 'matches the S1 drop'))
        add(fet('m11' + s, 'x' + s, 'vbpc', 'cs' + s, 'cs' + s, 'pfet_01v8_lvt', P['m11w'], P['m11l'], 'weak inversion'))
        add(fet('m33' + s, 'x' + s, 'vbnc', 'ns' + s, 'ns' + s, 'nfet_01v8_lvt', P['m33w'], P['m33l'], 'L=2 for X-side output resistance'))
        add(fet('mdn' + s, 'ns' + s, 'vdda', 'm3d' + s, 'vssa', 'nfet_01v8_lvt', P['s2w'], 0.15, 'matches the S2 drop'))
        add(fet('m3' + s, 'm3d' + s, 'ibn', 'vssa', 'vssa', 'nfet_01v8', P['m3w'], P['m3l'], 'L=16 for flicker, 15 uA'))
        add('')

        add('* %s SIDE, OUTPUT BRANCH' % S)
        add(fet('m2' + s, 'm2d' + s, 'g2' + s, 'vdda', 'vdda', 'pfet_01v8_lvt', P['m1w'], P['m1l'], 'copy of M1'))
        add(fet('m22' + s, 'z' + s, 'g22' + s, 'p' + s, 'p' + s, 'pfet_01v8_lvt', P['m22w'], P['m22l'], 'weak inversion'))
        add(fet('m44' + s, 'z' + s, 'g44' + s, 'n' + s, 'n' + s, 'nfet_01v8_lvt', P['m44w'], P['m44l'], 'weak inversion'))
        add(fet('m4a' + s, 'm4d' + s, 'ibn', 'vssa', 'vssa', 'nfet_01v8', P['m4aw'], P['m3l'], '14.1 uA'))
        add(fet('m4b' + s, 'm4d' + s, 'vcmfb', 'vssa', 'vssa', 'nfet_01v8', P['m4bw'], P['m4bl'], 'a quarter of the CMFB diode, long for flicker'))
        add('')

        add('* %s SIDE, COMPENSATION' % S)
        if s == 'l':
            add('* At gain 40 the X node swings only 0.4 of the gate, so a Miller cap costs the loop')
            add('* 3.5 times its value. Cc is kept small and the common-mode loop gets its own network.')
        add(res('rc' + s, 'x' + s, 'cc' + s, 0.69, P['rcl'], 'Rc, 140 kOhm, zero near 2 MHz for the common-mode loop'))
        add(cap('cc' + s, 'cc' + s, 'g' + s, P['ccw'], P['ccw'], 'Cc, 0.5 pF'))
        add(res('rg' + s, 'x' + s, 'cf' + s, 0.69, P['rgl'], 'Rc at gains 1 and 12, 19 kOhm'))
        add(cap('cg' + s, 'cf' + s, 'ca' + s, P['c1w'], P['c1w'], '3.9 pF splits the X pole where the X swing is large'))
        L.extend(passgate('sa' + s, 'ca' + s, 'g' + s, 'gsel1', 'gsel1b', 2, 4, 'gain 1'))
        L.extend(passgate('sb' + s, 'ca' + s, 'g' + s, 'gsel12', 'gsel12b', 2, 4, 'gain 12'))
        if s == 'l':
            add('* At gains 20 and 40 a weak series keeper ties the open plate to the Rc side, so the')
            add('* cap carries no charge and no node floats.')
        add(fet('ka%sn' % s, 'ca' + s, 'gsel1b', 'kn' + s, 'vssa', 'nfet_01v8_lvt', 0.42, 4))
        add(fet('kb%sn' % s, 'kn' + s, 'gsel12b', 'cf' + s, 'vssa', 'nfet_01v8_lvt', 0.42, 4))
        add(fet('ka%sp' % s, 'ca' + s, 'gsel1', 'kp' + s, 'vdda', 'pfet_01v8_lvt', 0.42, 4))
        add(fet('kb%sp' % s, 'kp' + s, 'gsel12', 'cf' + s, 'vdda', 'pfet_01v8_lvt', 0.42, 4))
        prev = 'g' + s
        for i in range(P['rzn']):
            nxt = 'g2' + s if i == P['rzn'] - 1 else 'rz%s%d' % (s, i + 1)
            add(res('rz%s%d' % (s, i), prev, nxt, 0.69, P['rzl'], 'Rz, gain 1 only' if i == 0 else None))
            prev = nxt
        L.extend(passgate('sz' + s, 'g' + s, 'g2' + s, 'gsel1b', 'gsel1', 4, 8, 'shorts Rz above gain 1'))
        add(cap('cz' + s, 'cz' + s, 'vdda', P['czw'], P['czw'], 'Cz'))
        L.extend(passgate('sc' + s, 'g2' + s, 'cz' + s, 'gsel1', 'gsel1b', 1, 2))
        if s == 'l':
            add('* Above gain 1 a weak keeper holds Cz at the gate level, so no node floats and no')
            add('* off device with vdda on one side touches the Rz node at gain 1.')
        add(fet('sk%sn' % s, 'cz' + s, 'gsel1b', 'g' + s, 'vssa', 'nfet_01v8_lvt', 0.42, 4))
        add(fet('sk%sp' % s, 'cz' + s, 'gsel1', 'g' + s, 'vdda', 'pfet_01v8_lvt', 0.42, 4))
        add('')

    add('* COMMON-MODE COMPENSATION')
    add('* The R1 centre carries the X common mode only. An RC to ground there gives the common-mode')
    add('* loop a resistive X node above about 0.5 MHz, as the differential loop has, at no cost to it.')
    add(res('rcm', 'r1c_3', 'cmc', 0.69, P['rcml'], '0.5 kOhm'))
    add(cap('ccm', 'cmc', 'vssa', P['ccmw'], P['ccmw'], '29 pF puts the zero near 0.5 MHz at gain 40'))
    add('')

    add('* S1, M2 DRAINS TO THE M22 SOURCES')
    for s, o in (('l', 'r'), ('r', 'l')):
        add(fet('s1a' + s, 'm2d' + s, 'c1b', 'p' + s, 'vdda', 'pfet_01v8_lvt', P['s1w'], 0.35))
        add(fet('s1b' + s, 'm2d' + s, 'c2b', 'p' + o, 'vdda', 'pfet_01v8_lvt', P['s1w'], 0.35))
    add('')
    add('* S2, M4 DRAINS TO THE M44 SOURCES')
    for s, o in (('l', 'r'), ('r', 'l')):
        add(fet('s2a' + s, 'm4d' + s, 'c1', 'n' + s, 'vssa', 'nfet_01v8_lvt', P['s2w'], 0.15))
        add(fet('s2b' + s, 'm4d' + s, 'c2', 'n' + o, 'vssa', 'nfet_01v8_lvt', P['s2w'], 0.15))
    add('')

    add('* S3, A_N BOOSTERS FOLLOW THE M2 DRAINS')
    L.extend(booster_swap('s3', 'an', 'p', 'g22', ('c1b', 'c2b'), 'vdda', 'pfet_01v8_lvt', 0.35))
    add('')
    add('* S4, A_P BOOSTERS FOLLOW THE M4 DRAINS')
    L.extend(booster_swap('s4', 'ap', 'n', 'g44', ('c1', 'c2'), 'vssa', 'nfet_01v8_lvt', 0.15))
    add('')

    add('* BOOSTERS')
    add('* The A_N reference is the M11 source on the side whose M2 it serves, so the M2 drain')
    add('* follows the M1 drain with the signal. With a fixed reference the copy lost gain, because')
    add('* M1 sits close to triode and its drain moves with the M11 gate-source voltage.')
    for s in 'lr':
        add('Xan%s vdda vssa san%s cs%s gan%s ibn kakvec_booster_n' % (s, s, s, s))
        add('Xap%s vdda vssa sap%s fref gap%s ibn ibp kakvec_booster_p' % (s, s, s))
    add('')

    add('* R1 STRING')
    add('* One unit (1.375 kOhm) throughout, so the ratios to R2 hold over temperature.')
    segs = [('40', 3), ('20', 3), ('12', 4), ('1', 110)]
    L.extend(string('r1c', 't40l', 't40r', 6, '8.25 kOhm between the gain-40 taps'))
    for s in 'lr':
        for (g0, _), (g1, n) in zip(segs[:-1], segs[1:]):
            L.extend(string('r1%s%s' % (s, g1), 't%s%s' % (g0, s), 't%s%s' % (g1, s), n))
    add('')

    add('* FORCE AND SENSE SWITCHES')
    for g in ('40', '20', '12', '1'):
        for s in 'lr':
            L.extend(passgate('f%s%s' % (g, s), 'x' + s, 't%s%s' % (g, s), 'gsel' + g, 'gsel%sb' % g, P['fnw'], P['fpw']))
            L.extend(passgate('e%s%s' % (g, s), 't%s%s' % (g, s), 's' + s, 'gsel' + g, 'gsel%sb' % g, 1, 2))
    add('')

    add('* R2 STRING')
    add('* 114 units from cm to the trim section on each side. The trim section is 15 units in')
    add('* parallel with a 35-unit tap string, 0.3 unit a tap, and its outer end is the Z node.')
    for s in 'lr':
        L.extend(string('r2c' + s, 'cm', 'ti' + s, 114))
        L.extend(string('r2s' + s, 'ti' + s, 'z' + s, 15))
        prev = 'ti' + s
        for k in range(35):
            nxt = 'z' + s if k == 34 else 'tp%s%d' % (s, k + 1)
            L.append(res('r2t%s_%d' % (s, k), prev, nxt, P['runit_w'], P['runit_l']))
            prev = nxt
    add('')

    add('* TRIM TAP SWITCHES')
    for c in range(32):
        k = c + 4
        for s, out in (('l', 'outp'), ('r', 'outn')):
            node = 'z' + s if k == 35 else 'tp%s%d' % (s, k)
            L.extend(passgate('t%d%s' % (c, s), node, out, 'tsel%d' % c, 'tsel%db' % c, 1, 2))
    add('')

    add('* SELECT INVERTERS')
    for n in SELECTS:
        add(fet('i%sn' % n, n + 'b', n, 'vssa', 'vssa', 'nfet_01v8', 0.5, 0.15))
        add(fet('i%sp' % n, n + 'b', n, 'vdda', 'vdda', 'pfet_01v8', 1, 0.15))
    add('')
    add('.ends kakvec_core')
    return L


def main():
    lines = ['* Generated by ip/gen_core.py. Edit the script and regenerate, never this file.', '']
    lines += boosters()
    lines.append('')
    lines += core()
    print('\n'.join(lines))


if __name__ == '__main__':
    main()
