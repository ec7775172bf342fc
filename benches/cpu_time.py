import os
pid = os.getppid()
while pid > 1:
    with open(f"/proc/{pid}/stat") as f:
        fields = f.read().rsplit(")", 1)[1].split()
    with open(f"/proc/{pid}/comm") as f:
        name = f.read().strip()
    if name.startswith("ngspice"):
        seconds = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        with open("cpu_time.txt", "w") as out:
            out.write(f"* cpu time\n.control\necho \"cpu_s = {seconds:.2f}\"\n.endc\n")
        break
    pid = int(fields[1])
