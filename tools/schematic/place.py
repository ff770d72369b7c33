import re
import sys

# every wire and lab_pin of the schematic is dropped and replaced by the
# edits, so an edit list has to carry the whole drawing
path = sys.argv[1]
lines = open(path).read().split('\n')
moves, texts, raw = {}, {}, []
mode = 'edit'
for line in sys.stdin.read().split('\n'):
    if mode == 'raw':
        if line.strip():
            raw.append(line)
    elif line.strip() == 'RAW':
        mode = 'raw'
    elif line.startswith('C '):
        _, name, x, y, rotation, flip = line.split()
        moves[name] = (x, y, rotation, flip)
    elif line.startswith('T '):
        text, place = line[2:].rsplit('|', 1)
        texts.setdefault(text, []).append(place.split())

out, placed = [], set()
for line in lines:
    if line.startswith('N ') or line.startswith('C {devices/lab_pin.sym}'):
        continue
    m = re.match(r'^(C \{[^}]*\}) \S+ \S+ \d \d \{name=([^\s}]+)(.*)$', line)
    if m:
        name = m.group(2)
        if name not in moves:
            sys.exit(f'no place for {name}')
        x, y, rotation, flip = moves[name]
        placed.add(name)
        line = f'{m.group(1)} {x} {y} {rotation} {flip} {{name={name}{m.group(3)}'
    m = re.match(r'^T \{(.*)\} \S+ \S+ (\d) \d (.*)$', line)
    if m:
        if not texts.get(m.group(1)):
            sys.exit(f'no place for text {m.group(1)}')
        place = texts[m.group(1)].pop(0)
        flip = place[2] if len(place) > 2 else '0'
        line = f'T {{{m.group(1)}}} {place[0]} {place[1]} {m.group(2)} {flip} {m.group(3)}'
    out.append(line)

left = (set(moves) - placed) | {text for text, places in texts.items() if places}
if left:
    sys.exit(f'not in {path}: {sorted(left)}')
while out and out[-1] == '':
    out.pop()
open(path, 'w').write('\n'.join(out + raw) + '\n')
