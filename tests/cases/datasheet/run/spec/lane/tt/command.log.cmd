cd /project && bash -e -o pipefail -c 'build/venv/bin/python -m wespa.lane'
