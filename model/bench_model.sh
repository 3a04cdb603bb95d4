#!/bin/sh
# Model bench: block figures at the corner, then training, long PRBS7 and latency on them
set -e
: "${SIGNOFF_DIR:?run through signoff}"
make -s -C model
python3 model/measure_blocks.py --out "$SIGNOFF_DIR"
exec build/model/dobbit_model --params "$SIGNOFF_DIR/params.txt" --out "$SIGNOFF_DIR" \
    --rzq "${SIGNOFF_RZQ_OHM:-200}"
