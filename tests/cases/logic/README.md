# Parameter sets of the logic bench

Each file holds the 22 model parameters, one `name value` line each, as
`measure/model.py` writes them. The logic bench runs the RTL against the
model's front end with both sets and its noise switched off.

| File | Converter |
|---|---|
| ideal.txt | gain 1, no offsets, binary steps of 1.5625 mV |
| tt.txt | the bit steps and gain that a weights bench run at tt read before the top bits came from their code boundaries, with a 0.1 mV held offset and a -0.5 mV comparator offset typed in, so that both signs of offset are exercised |
