# Scratch: minev.py at a 5 ps step (run through w.py).
import functools
ff.run = functools.partial(ff.run, step=0.005)
exec(open("minev.py").read())
