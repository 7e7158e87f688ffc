import os, sys
print(open(os.path.join(os.environ["SIGNOFF_DIR"], "idac_codes.txt")).read()[:300])
