import pytest

from alevolt.pdk import KitError, kit_tech


@pytest.fixture
def kit():
    """The kit's libs.tech, for a test that needs the kit."""
    try:
        return kit_tech()
    except KitError:
        return None


@pytest.hookimpl(tryfirst=True)
def pytest_pyfunc_call(pyfuncitem: pytest.Function) -> None:
    # A test that needs the kit fails without it, with the one-line message of our commands, and never skips.
    if "kit" not in pyfuncitem.fixturenames:
        return
    try:
        kit_tech()
    except KitError as error:
        message = f"alevolt: {error}"
    else:
        return
    pytest.fail(message, pytrace=False)
