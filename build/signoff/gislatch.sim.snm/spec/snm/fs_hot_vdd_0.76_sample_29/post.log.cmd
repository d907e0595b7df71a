cd /work/main && bash -e -o pipefail -c 'python3 -m gislatch.butterfly'
