def wrap(line, width=100):
    # ngspice mangles node names on very long lines, so they are continued
    rows, row = [], ""
    for word in line.split(" "):
        if row and len(row) + len(word) + 1 > width:
            rows.append(row)
            row = "+"
        row = f"{row} {word}" if row else word
    return "\n".join(rows + [row])
