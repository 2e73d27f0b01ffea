#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota_sch.py    Types out the ota schematic and symbol
# ----------------------------------------------------------------------------

LDEG = '20.27u'

NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
RPPD = 'sg13g2_pr/rppd.sym'

# ----------------------------------------------------------------------------
# Sizes (w is the total width over ng fingers)
# ----------------------------------------------------------------------------

SIZES = {
    'tail':       ('8u', '1u', 4),
    'pair':       ('10u', '0.5u', 4),
    'bleed':      ('6.4u', '1u', 2),
    'bleed_ref':  ('4u', '1u', 1),
    'bleed_sink': ('2u', '1u', 1),
    'load':       ('10u', '0.3u', 2),
    'load_cas':   ('24u', '0.25u', 6),
    'nmir':       ('2u', '0.5u', 1),
    'nmir_cas':   ('8u', '0.5u', 2),
    'cas_sink':   ('2u', '8u', 1),
    'cas_p':      ('1.1u', '4u', 1),
    'cas_n':      ('0.5u', '12u', 1),
}

RESISTORS = {
    'load_res':  '8u',
    'nmir_res':  '20u',
    'bleed_res': '40u',
    'bleed_ref': '64u',
}


def devices(s=SIZES, r=RESISTORS):
    transistors = [
        # name, symbol, x, y, (d, g, s, b), (w, l, ng), note
        ('MT1', NMOS, 200, 700, ('sp', 'vbn', 'vss', 'vss'), s['tail'], 'tail, 4 unit fingers, 30 uA'),
        ('MT2', NMOS, 600, 700, ('sn', 'vbn', 'vss', 'vss'), s['tail'], 'tail, 4 unit fingers, 30 uA'),
        ('M1', NMOS, 200, 500, ('dp', 'inp', 'sp', 'vss'), s['pair'], 'pair, narrow enough to keep dp 0.1 V above triode at 1.14 V'),
        ('M2', NMOS, 600, 500, ('dn', 'inn', 'sn', 'vss'), s['pair'], 'pair, narrow enough to keep dp 0.1 V above triode at 1.14 V'),
        ('MP1', PMOS, 200, 100, ('xpa', 'dp', 'pa', 'vdd'), s['load'], 'load, short and wide to keep dp high and its pole fast'),
        ('MP1C', PMOS, 200, 300, ('dp', 'vcp', 'xpa', 'vdd'), s['load_cas'], 'cascode, wide for a low VSD at 1.14 V'),
        ('MP2', PMOS, 600, 100, ('xpb', 'dn', 'pb', 'vdd'), s['load'], 'load, same as MP1'),
        ('MP2C', PMOS, 600, 300, ('dn', 'vcp', 'xpb', 'vdd'), s['load_cas'], 'cascode, same as MP1C'),
        ('MP3', PMOS, 900, 100, ('xo', 'dp', 'po', 'vdd'), s['load'], 'mirror of MP1 to out'),
        ('MP3C', PMOS, 900, 300, ('out', 'vcp', 'xo', 'vdd'), s['load_cas'], 'cascode for Go, wide for VSD to 1.14 V, 85 C'),
        ('MP4', PMOS, 1200, 100, ('xf', 'dn', 'pf', 'vdd'), s['load'], 'mirror of MP2 to the NMOS mirror'),
        ('MP4C', PMOS, 1200, 300, ('nt', 'vcp', 'xf', 'vdd'), s['load_cas'], 'cascode, same as MP3C'),
        ('MN1C', NMOS, 1200, 500, ('nt', 'vcn', 'yn1', 'vss'), s['nmir_cas'], 'cascode, wide so it stays saturated at fast'),
        ('MN1', NMOS, 1200, 700, ('yn1', 'nt', 'na', 'vss'), s['nmir'], 'mirror input, small for a fast nt'),
        ('MN2C', NMOS, 900, 500, ('out', 'vcn', 'yo', 'vss'), s['nmir_cas'], 'cascode for Go'),
        ('MN2', NMOS, 900, 700, ('yo', 'nt', 'no', 'vss'), s['nmir'], 'mirror output, same as MN1'),
        ('MB1', PMOS, 1500, 100, ('dp', 'vbp', 'rb1', 'vdd'), s['bleed'], 'bleed, 40% of the pair current, 12 uA'),
        ('MB2', PMOS, 1800, 100, ('dn', 'vbp', 'rb2', 'vdd'), s['bleed'], 'bleed, same as MB1'),
        ('MBR', PMOS, 2100, 100, ('vbp', 'vbp', 'rbr', 'vdd'), s['bleed_ref'], 'bleed reference, MB1 over 1.6'),
        ('MBS', NMOS, 2100, 700, ('vbp', 'vbn', 'vss', 'vss'), s['bleed_sink'], 'one bias unit, 7.5 uA'),
        ('MTB', NMOS, 2400, 700, ('vcp', 'vbn', 'vss', 'vss'), s['cas_sink'], 'cascode bias sink, about 1.5 uA'),
        ('MPB', PMOS, 2400, 100, ('vcp', 'vcp', 'vdd', 'vdd'), s['cas_p'], 'sets vcp, VSD of MP1 to MP4 0.19 to 0.24 V'),
        ('MPB2', PMOS, 2700, 100, ('vcn', 'vcp', 'vdd', 'vdd'), s['cas_p'], 'copies the bias current'),
        ('MNB', NMOS, 2700, 700, ('vcn', 'vcn', 'vss', 'vss'), s['cas_n'], 'sets vcn, VDS of MN1 and MN2 near 0.2 V'),
    ]
    resistors = [
        # name, x, y, (plus, minus), l, note
        ('RDEG', 400, 600, ('sp', 'sn'), '\\{ldeg\\}', 'degeneration, l set per instance by ldeg, dGm/dldeg about -4.5 uS/um'),
        ('RP1', 200, -100, ('vdd', 'pa'), r['load_res'], 'load degeneration, 2.1 k, cuts load noise and flicker'),
        ('RP2', 600, -100, ('vdd', 'pb'), r['load_res'], 'same as RP1'),
        ('RP3', 900, -100, ('vdd', 'po'), r['load_res'], 'same as RP1'),
        ('RP4', 1200, -100, ('vdd', 'pf'), r['load_res'], 'same as RP1'),
        ('RN2', 900, 900, ('no', 'vss'), r['nmir_res'], 'mirror degeneration, 5.2 k'),
        ('RN1', 1200, 900, ('na', 'vss'), r['nmir_res'], 'same as RN2'),
        ('RB1', 1500, -100, ('vdd', 'rb1'), r['bleed_res'], 'bleed degeneration, cuts bleed noise'),
        ('RB2', 1800, -100, ('vdd', 'rb2'), r['bleed_res'], 'same as RB1'),
        ('RBR', 2100, -100, ('vdd', 'rbr'), r['bleed_ref'], '1.6 times RB1, as MB1 is 1.6 times MBR'),
    ]
    return transistors, resistors


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

PORTS = [('inp', 'ipin.sym'), ('inn', 'ipin.sym'), ('out', 'opin.sym'),
         ('vbn', 'ipin.sym'), ('vdd', 'iopin.sym'), ('vss', 'iopin.sym')]

PROPERTIES = ('K {type=subcircuit\nformat="@name @pinlist @ldeg=' + LDEG + ' @symname ldeg=@ldeg"\n'
              'template="name=x1 ldeg=' + LDEG + '"\nextra="ldeg"\n}')


def schematic():
    lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', PROPERTIES, 'V {}', 'S {}', 'E {}',
             'T {ota.sch    Degenerated split-tail symmetrical OTA} 0 -400 0 0 0.6 0.6 {}',
             'T {Typed out by cells/ota_sch.py. Edit the sizes there and run it from the repository root.} 0 -350 0 0 0.3 0.3 {}',
             'T {Gm 178 uS at tt with ldeg ' + LDEG + ', out and inputs at 0.7 V} 0 -310 0 0 0.4 0.4 {}',
             'T {The bleeds MB1 and MB2 carry 40% of the pair current, so the degenerated load and NMOS mirrors\n'
             'run at 16 uA with less noise for the same Gm.} 0 -270 0 0 0.25 0.25 {}',
             'T {The @ldeg=' + LDEG + ' token in format writes the ldeg default on the .subckt line of a top_is_subckt netlist.\n'
             'extra=ldeg keeps a hierarchical netlist from writing it twice. Change the default in format and template together.} 0 -200 0 0 0.25 0.25 {}']

    for index, (net, symbol) in enumerate(PORTS):
        x = -300 if symbol == 'opin.sym' else -400
        lines.append(f'C {{{symbol}}} {x} {index * 60} 0 0 {{name=p{index + 1} lab={net}}}')

    count = 0

    def label(x, y, net, flip=0):
        nonlocal count
        count += 1
        return f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count} sig_type=std_logic lab={net}}}'

    transistors, resistors = devices()
    for name, symbol, x, y, (drain, gate, source, body), (w, l, ng), note in transistors:
        model = 'sg13_lv_nmos' if symbol == NMOS else 'sg13_lv_pmos'
        lines.append(f'C {{{symbol}}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}')
        dy = -30 if symbol == NMOS else 30
        lines += [label(x + 20, y + dy, drain, 1), label(x - 20, y, gate),
                  label(x + 20, y - dy, source, 1), label(x + 20, y, body, 1)]
        lines.append(f'T {{{note}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}')

    for name, x, y, (plus, minus), l, note in resistors:
        lines.append(f'C {{{RPPD}}} {x} {y} 0 0 {{name={name}\nw=1e-6\nl={l}\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}}')
        lines += [label(x, y - 30, plus, 1), label(x, y + 30, minus, 1)]
        lines.append(f'T {{{note}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}')
    return '\n'.join(lines) + '\n'


# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------

SYMBOL = """v {xschem version=3.4.8RC file_version=1.3}
G {}
PROPERTIES
V {}
S {}
E {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 -60 -70 -60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -47 {}
L 4 -20 47 -20 80 {}
L 4 20 -80 20 -23 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 17.5 -82.5 22.5 -77.5 {name=vbn dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {+} -52 -50 0 0 0.3 0.3 {}
T {-} -52 30 0 0 0.3 0.3 {}
T {inp} -75 -60 0 0 0.2 0.2 {}
T {inn} -75 45 0 0 0.2 0.2 {}
T {out} 65 -20 0 0 0.2 0.2 {}
T {vbn} 25 -95 0 0 0.2 0.2 {}
T {vdd} -45 -95 0 0 0.2 0.2 {}
T {vss} -45 85 0 0 0.2 0.2 {}
T {@name} 30 30 0 0 0.25 0.25 {}
T {ldeg=@ldeg} 30 50 0 0 0.2 0.2 {}
"""


if __name__ == '__main__':
    with open('cells/ota.sch', 'w') as handle:
        handle.write(schematic())
    with open('cells/ota.sym', 'w') as handle:
        handle.write(SYMBOL.replace('PROPERTIES', PROPERTIES))
