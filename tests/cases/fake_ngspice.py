#!/usr/bin/env python3
# Stand-in for ngspice in runner tests

import os
import sys
import time
from pathlib import Path


def main():
    if len(sys.argv) != 3 or sys.argv[1] != "-b":
        print(f"fake ngspice: expected -b DECK, got {sys.argv[1:]}")
        return 2
    deck = Path(sys.argv[2]).read_text()
    print(f"fake ngspice: {sys.argv[2]}", flush=True)

    # Act on the deck's directives in order
    for line in deck.splitlines():
        words = line.split(maxsplit=2)
        if len(words) < 3 or words[:2] != ["*", "fake"]:
            continue
        action, _, argument = words[2].partition(" ")
        if action == "burn":
            total = 0
            for k in range(int(argument)):
                total += k * k % 7
        elif action == "read":
            with open("/dev/zero", "rb", buffering=0) as zero:
                for _ in range(int(argument)):
                    zero.read(1 << 20)
        elif action == "wait":
            # Poll a bounded number of times, so a lost release fails rather than hangs
            for _ in range(3000):
                if Path(argument).exists():
                    break
                time.sleep(0.01)
            else:
                print(f"Error: {argument} never appeared")
                return 1
        elif action == "say":
            print(argument)
        elif action == "exit":
            return int(argument)

    # Report this process's own usage
    usage = os.times()
    print(f"fake_user = {usage.user:.4f}")
    print(f"fake_system = {usage.system:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
