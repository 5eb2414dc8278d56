"""Searches the placement table of the DAC's unit array, which layout/dac.tcl holds as `pattern`.

Each unit and its mirror through the array's centre belong to the same bit, so every bit is
common-centroid about the single bit 0 unit. Annealing over the pairs then matches each bit's
second moments (x^2, y^2, xy) to the array's, and bit 5 to the mid-scale source most closely.
The search is seeded, so `python3 layout/dac_pattern.py` prints the table that dac.tcl uses.
"""
import math
import random

ROWS, COLUMNS = 5, 19
PITCH_X, PITCH_Y = 2.0, 5.0
CENTRE = (ROWS // 2, COLUMNS // 2)
UNITS = {"1": 1, "2": 2, "3": 4, "4": 8, "5": 16, "M": 16}  # mirrored pairs a group

cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
pairs = []
seen = set()
for row, column in cells:
    if (row, column) == CENTRE or (row, column) in seen:
        continue
    mirror = (ROWS - 1 - row, COLUMNS - 1 - column)
    seen.update({(row, column), mirror})
    pairs.append(((row, column), mirror))
labels = [label for label, count in UNITS.items() for _ in range(count)]
assert len(labels) == len(pairs)


def position(cell):
    return ((cell[1] - CENTRE[1]) * PITCH_X, (cell[0] - CENTRE[0]) * PITCH_Y)


def grid(assignment):
    table = {CENTRE: "0"}
    for label, (first, second) in zip(assignment, pairs):
        table[first] = label
        table[second] = label
    return table


everywhere = [position(cell) for cell in cells]
MEAN_X2 = sum(x * x for x, y in everywhere) / len(everywhere)
MEAN_Y2 = sum(y * y for x, y in everywhere) / len(everywhere)


def cost(assignment):
    table = grid(assignment)
    moments = {}
    for cell, label in table.items():
        x, y = position(cell)
        entry = moments.setdefault(label, [0, 0.0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += x * x
        entry[2] += y * y
        entry[3] += x * y
    total = 0.0
    for label, (count, sum_x2, sum_y2, sum_xy) in moments.items():
        if label == "0":
            continue
        total += count * (((sum_x2 / count - MEAN_X2) / MEAN_X2) ** 2
                          + ((sum_y2 / count - MEAN_Y2) / MEAN_Y2) ** 2
                          + (sum_xy / count / math.sqrt(MEAN_X2 * MEAN_Y2)) ** 2)

    # bit 5 against the mid-scale source, weighted up
    bit5, mid = moments["5"], moments["M"]
    total += 20 * (((bit5[1] - mid[1]) / 32 / MEAN_X2) ** 2
                   + ((bit5[2] - mid[2]) / 32 / MEAN_Y2) ** 2
                   + ((bit5[3] - mid[3]) / 32 / math.sqrt(MEAN_X2 * MEAN_Y2)) ** 2)

    # runs of one large group side by side
    neighbours = 0.0
    for (row, column), label in table.items():
        if label in "45M":
            if table.get((row, column + 1)) == label:
                neighbours += 1
            if table.get((row + 1, column)) == label:
                neighbours += 0.5
    return total + 0.01 * neighbours


random.seed(1)
best = None
for start in range(20):
    assignment = labels[:]
    random.shuffle(assignment)
    current = cost(assignment)
    temperature = 1.0
    for step in range(30000):
        i, j = random.randrange(len(assignment)), random.randrange(len(assignment))
        if assignment[i] == assignment[j]:
            continue
        assignment[i], assignment[j] = assignment[j], assignment[i]
        trial = cost(assignment)
        if trial < current or random.random() < math.exp((current - trial) / temperature):
            current = trial
        else:
            assignment[i], assignment[j] = assignment[j], assignment[i]
        temperature *= 0.9997
    if best is None or current < best[0]:
        best = (current, assignment[:])

table = grid(best[1])
for row in range(ROWS - 1, -1, -1):
    print("".join(table[(row, column)] for column in range(COLUMNS)))
