cd /work && bash -e -o pipefail -c 'python3 benches/measure.py dc'
