# Command runs of the input tests

from click.testing import CliRunner

from eclink.cli import main


def run(arguments, label="cli"):
    """One eclink command in this process, with its arguments and its status printed."""
    print(f"{label}: eclink {' '.join(map(str, arguments))}")
    result = CliRunner().invoke(main, [str(item) for item in arguments])
    print(f"{label}: status {result.exit_code}, stderr {result.stderr.strip()!r}")
    return result


def error_line(result):
    """The one error line of a failed command, without its eclink: prefix."""
    lines = result.stderr.splitlines()
    assert result.exit_code == 1, result.output
    assert len(lines) == 1 and lines[0].startswith("eclink: "), result.stderr
    assert "Traceback" not in result.output
    return lines[0][len("eclink: "):]


def last_error_line(result):
    """The one error line of a failed command, after any progress lines, without its eclink: prefix."""
    lines = result.stderr.splitlines()
    assert result.exit_code == 1, result.output
    assert [line for line in lines if line.startswith("eclink: ")] == lines[-1:], result.stderr
    assert "Traceback" not in result.output
    return lines[-1][len("eclink: "):]
