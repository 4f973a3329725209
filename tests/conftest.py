import pytest

from alevolt.pdk import KitError, kit_tech


def missing_kit() -> str | None:
    try:
        kit_tech()
    except KitError as error:
        return f"alevolt: {error}"
    return None


@pytest.fixture
def kit():
    """The kit's libs.tech, for a test that needs the kit."""
    return None if missing_kit() else kit_tech()


@pytest.hookimpl(tryfirst=True)
def pytest_pyfunc_call(pyfuncitem: pytest.Function) -> None:
    # A test that needs the kit fails without it, with the one-line message of our commands, and never skips.
    message = missing_kit() if "kit" in pyfuncitem.fixturenames else None
    if message:
        pytest.fail(message, pytrace=False)
