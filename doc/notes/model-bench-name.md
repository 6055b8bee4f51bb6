# Model bench: the script's name hid the model package

## 1. Failure

The first run of `python3 benches/model.py` stopped before any simulation with "No module named 'model.loop'; 'model' is not a package".

## 2. Cause

Python puts the script's own folder first on its path, so `import model` found benches/model.py instead of the model/ package. Putting the repository's root ahead was not enough, because benches/loop.py inserts benches/ at the front again when it is imported.

## 3. Fix

The bench puts the root ahead of benches/ and imports the model package before benches/loop.py. Its tests load the bench under the name model_bench.
