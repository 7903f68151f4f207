# ---------------------------------------------------------------------------------------
# __init__.py  bench runner, post scripts and measurements of eng_afe
# ---------------------------------------------------------------------------------------
"""engafe: measurements and bench post scripts of the eng_afe ENG front end."""
