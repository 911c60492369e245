import convert
import waves


def measure(folder):
    error1 = convert.figures(waves.read(folder / "wide_1.dat"))["error_db"]
    error5 = convert.figures(waves.read(folder / "wide_5.dat"))["error_db"]
    return [
        ("error1_db", error1),
        ("error5_db", error5),
        ("flatness_db", error5 - error1),
    ]


if __name__ == "__main__":
    waves.run(measure)
