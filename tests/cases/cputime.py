# Runs a command and writes the CPU of its process, as the kernel accounts it for a reaped
# child, to cpu.txt: a second measurement of what padtab's pool reads through wait4.
import resource
import subprocess
import sys

status = subprocess.call(sys.argv[1:])
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
with open("cpu.txt", "w") as out:
    out.write(f"{usage.ru_utime + usage.ru_stime:.6f}\n")
sys.exit(status)
