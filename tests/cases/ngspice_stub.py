#!/usr/bin/env python3
import os
import sys
import time

# The deck's first line is the order, for example "* busy 0.6"
words = open(sys.argv[2]).readline().split()
action, value = words[1], words[2] if len(words) > 2 else "0"
print("stub stdout")
print("stub stderr", file=sys.stderr)
sys.stdout.flush()
if action == "busy":
    while os.times().user < float(value):
        pass
elif action == "exit":
    sys.exit(int(value))
elif action == "error":
    print("Error: no such vector p0")
elif action == "sleep":
    with open("pid.txt", "w") as record:
        record.write(f"{os.getpid()}\n")
    time.sleep(float(value))
