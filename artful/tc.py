import os, sys
out = "/tmp/artful/tc/probe"
os.makedirs(out, exist_ok=True)
with open(f"{out}/fullenv.txt", "w") as f:
    for k, v in sorted(os.environ.items()):
        f.write(f"{k}={v}\n")
sys.exit(1)
