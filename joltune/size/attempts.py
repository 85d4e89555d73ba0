# the attempts of the booster study, each a scratch simulation at all 45 corners that was not kept:
# (form, [(attempt, what was changed, figure reached)])
ATTEMPTS = ()
