cd /work/main && bash -e -o pipefail -c 'python3 bench/measure.py settle --edges 2e-6,7e-6 --window 5e-6 --step 1.0 --directions +,-'
