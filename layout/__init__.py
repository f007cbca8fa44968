from skyspiral.kit import KitError, kit_root

# every layout module reads the kit's rules and layers when it is imported, so a
# missing kit is reported here in one line rather than as an import traceback
try:
    kit_root()
except KitError as error:
    raise SystemExit(f"layout: {error}") from None
