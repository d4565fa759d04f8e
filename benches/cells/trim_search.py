#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

BUILD = Path('build/cells')


def trial(corner, tb, tf, code, sel_fall):
    deck = Path('benches/cells/trim.sp').read_text().replace('@CORNER@', corner)
    deck = re.sub(r'\.param tb=\S+ tf=\S+ code=\S+ self=\S+',
                  f'.param tb={tb} tf={tf} code={code} self={sel_fall}', deck)
    name = BUILD / f'trim_{corner}_{tb}_{tf}_{code}_{sel_fall}.sp'
    name.write_text(deck)
    log = subprocess.run(['ngspice', '-b', str(name)], capture_output=True, text=True).stdout
    values = dict(re.findall(r'^([a-z_]+) = (\S+)\s*$', log, re.M))
    return {key: float(value) for key, value in values.items()}


class TrialFailed(Exception):
    pass


def search(corner, fixed, code, sel_fall, which):
    value = 0
    for bit in reversed(range(8)):
        value |= 1 << bit
        tb, tf = (value, fixed) if which == 'tb' else (fixed, value)
        result = trial(corner, tb, tf, code, sel_fall)
        if 'late' not in result:
            raise TrialFailed(f'{which} {tb if which == "tb" else tf}')
        # late means the line is too slow, so the extra current is kept
        if result['late'] < 0.5:
            value &= ~(1 << bit)
    return value


def figure(results, code, key, fmt):
    """A measured figure of the trial at code, or the word missing, which the runner fails."""
    value = results.get(code, {}).get(key)
    return 'missing' if value is None else format(value, fmt)


def main(corners):
    BUILD.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        # a trial without a comparator level stops the corner's search, and says where
        try:
            tb = search(corner, 128, 63, 0, 'tb')
            tf = search(corner, tb, 0, 1, 'tf')
        except TrialFailed as failed:
            print(f'{corner}_trim_base = trial_failed_at_{failed}'.replace(' ', '_'))
            continue
        # a search that ends at either end of its trim found no flip, as the logic's range_fail
        print(f'{corner}_range_fail = {int(tb in (0, 255) or tf in (0, 255))}')
        delays = {}
        # the binary carries and the slow end carry the largest steps
        pairs = [(0, 1), (1, 2), (7, 8), (15, 16), (31, 32), (32, 33), (47, 48), (55, 56), (61, 62), (62, 63)]
        for code in sorted({code for pair in pairs for code in pair}):
            delays[code] = trial(corner, tb, tf, code, 0)
        print(f'{corner}_trim_base = {tb}')
        print(f'{corner}_trim_fs = {tf}')
        print(f'{corner}_t0 = {figure(delays, 0, "line_delay", ".1f")}')
        print(f'{corner}_t63 = {figure(delays, 63, "line_delay", ".1f")}')
        if all('line_delay' in result for result in delays.values()):
            line = {code: result['line_delay'] for code, result in delays.items()}
            steps = [line[b] - line[a] for a, b in pairs]
            print(f'{corner}_step_max = {max(steps):.1f}')
            print(f'{corner}_step_min = {min(steps):.1f}')
            print(f'{corner}_steps = ' + ' '.join(f'{step:.1f}' for step in steps))
        else:
            print(f'{corner}_step_max = missing')
        print(f'{corner}_path_offset_rise = {figure(delays, 63, "path_offset_rise", ".1f")}')
        # only the replica copy that sel_fall picks runs
        falling = {0: trial(corner, tb, tf, 0, 1)}
        print(f'{corner}_path_offset_fall = {figure(falling, 0, "path_offset_fall", ".1f")}')
        print(f'{corner}_supply_current_code0 = {figure(delays, 0, "supply_current", ".0f")}')
        print(f'{corner}_supply_current_code63 = {figure(delays, 63, "supply_current", ".0f")}')
        print(f'{corner}_line_power_code0 = {figure(delays, 0, "line_power", ".2f")}')
        print(f'{corner}_line_power_code63 = {figure(delays, 63, "line_power", ".2f")}')
        if '--windows' in sys.argv:
            # every SAR trial must stay within T/2 of its target
            for name, args in (('t63_trim_base_0', (0, tf, 63, 0)), ('t63_trim_base_255', (255, tf, 63, 0)),
                               ('t0_trim_fs_0', (tb, 0, 0, 1)), ('t0_trim_fs_255', (tb, 255, 0, 1))):
                print(f'{corner}_{name} = {figure({0: trial(corner, *args)}, 0, "line_delay", ".1f")}')


if __name__ == '__main__':
    main([arg for arg in sys.argv[1:] if not arg.startswith('--')] or ['tt', 'ss', 'ff'])
