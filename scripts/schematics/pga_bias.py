import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_sch import row, write
N, P, R, C = 'nmos', 'pmos', 'rppd', 'cmim'
sw = dict(w='1u', l='0.13u')
devs = []
devs += row(-500, [
    (P, 'MIP', dict(w='1u', l='0.13u'), dict(d='enb', g='en', s='vdd', b='vdd'), 'en inverter'),
    (N, 'MIN', dict(w='0.5u', l='0.13u'), dict(d='enb', g='en', s='vss', b='vss'), None),
    (N, 'MS1', sw, dict(d='ibias', g='enb', s='vss', b='vss'), 'off: mirror to vss'),
    (P, 'MS2', sw, dict(d='pref', g='en', s='vdd', b='vdd'), 'off: pmos mirror to vdd'),
])
devs += row(-250, [
    (N, 'MN0', dict(w='8u', l='4u', ng=4), dict(d='ibias', g='ibias', s='sn0', b='vss'), 'ibias diode, 10 ua'),
    (R, 'RN0', dict(w='0.5e-6', l='28.6e-6'), dict(p='sn0', m='vss'), '15k: 0.15 v degeneration'),
    (N, 'MN1', dict(w='4u', l='4u', ng=2), dict(d='pref', g='ibias', s='sn1', b='vss'), '5 ua to pmos master'),
    (R, 'RN1', dict(w='0.5e-6', l='57.4e-6'), dict(p='sn1', m='vss'), '30k: keeps 1:2 despite dibl'),
])
devs += row(0, [
    (P, 'MP0', dict(w='8u', l='2u', ng=4), dict(d='pref', g='pref', s='vdd', b='vdd'), 'pmos master, 5 ua'),
    (P, 'MP1', dict(w='16u', l='2u', ng=8), dict(d='ib_ota', g='pref', s='vdd', b='vdd'), '1:2, 10 ua each'),
    (P, 'MP2', dict(w='16u', l='2u', ng=8), dict(d='ib_foa', g='pref', s='vdd', b='vdd'), None),
    (P, 'MP3', dict(w='16u', l='2u', ng=8), dict(d='ib_dc', g='pref', s='vdd', b='vdd'), None),
])
devs += row(250, [
    (P, 'MST', dict(w='2u', l='0.13u'), dict(d='dtop', g='enb', s='vdd', b='vdd'), 'divider switch'),
    (R, 'R1', dict(w='0.5e-6', l='288e-6'), dict(p='dtop', m='vcm'), '150k: 4 ua divider'),
    (R, 'R2', dict(w='0.5e-6', l='288e-6'), dict(p='vcm', m='dbot'), None),
    (N, 'MSB', sw, dict(d='dbot', g='en', s='vss', b='vss'), 'divider switch'),
    (N, 'MSV', dict(w='0.5u', l='0.13u'), dict(d='vcm', g='enb', s='vss', b='vss'), 'off: vcm to vss'),
    (C, 'C1', dict(w='20e-6', l='20e-6'), dict(c0='vcm', c1='vss'), '0.6 pf: tau 45 ns with 75k'),
])
ports = [('ipin', 'ibias'), ('ipin', 'en'), ('opin', 'vcm'), ('opin', 'ib_ota'), ('opin', 'ib_foa'), ('opin', 'ib_dc'),
         ('iopin', 'vdd'), ('iopin', 'vss')]
texts = [('junction areas left to the kit (as/ad/ps/pd unset)', -400, -750)]
write(sys.argv[1], ports, devs, texts)
