# ------------------------------------------------------------------------------
# tables.py   Crossing record tables from a run's values.csv
# ------------------------------------------------------------------------------
import csv
import sys

# column title, row name, format
SWITCH = [("Settling (mV)", "settling", "{:.2f}"), ("Noise (uV)", "noise", "{:.1f}"),
          ("R_on (ohm)", "switch_ron", "{:.0f}"), ("Stress margin (mV)", "switch_stress", "{:.1f}"),
          ("Pedestal (mV)", "switch_pedestal", "{:.2f}"), ("Gate lead (mV)", "switch_gate_lead", "{:.0f}")]
CLOCK = [("Gap (ns)", "clock_gap", "{:.2f}"), ("Larger gap (ns)", "clock_gap_ceiling", "{:.2f}"),
         ("ibias margin (mV)", "powerdown_ibias", "{:.0f}"), ("Wake error (mV)", "powerdown_wake", "{:.1e}")]
PAIR = [("SFDR (dB)", "iq_sfdr", "{:.1f}"), ("Skew (ps)", "iq_skew", "{:.1e}"), ("Gap (ns)", "iq_clock_gap", "{:.2f}"),
        ("Larger gap (ns)", "iq_clock_gap_ceiling", "{:.2f}"), ("Wake error (mV)", "iq_wake", "{:.1e}")]


def table(values, corners, columns):
    lines = ["| Crossing | " + " | ".join(title for title, _, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        cells = [form.format(values[(row, corner)]) for _, row, form in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 crossings/tables.py build/signoff/crossings/spec/values.csv", file=sys.stderr)
        return 2
    values, corners = {}, []
    with open(argv[0]) as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
            if record["where"] not in corners:
                corners.append(record["where"])
    try:
        print(table(values, corners, SWITCH))
        print()
        print(table(values, corners, CLOCK))
        print()
        print(table(values, corners, PAIR))
    except KeyError as missing:
        print(f"tables: no value for {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
